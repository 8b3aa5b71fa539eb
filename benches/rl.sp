Return loss at each pad of the SST driver, data high, data low and idle

* supplies
Vc vddc 0 {vdd}
Va vdda 0 {vdd}

* static inputs
Vhigh high 0 {vdd}
Vlow low 0 0

* port bias and terminations
Vmid mid 0 {vdd/2}

* data high, port at padp
Xsst_hp high low low high low low low low low low high padp_hp padn_hp vddc vdda 0 sst
Xpadp_hp padp_hp vdda 0 pad
Xpadn_hp padn_hp vdda 0 pad
Vport_hp port_hp 0 dc {vdd/2} ac 1
Rport_hp port_hp padp_hp 50
Rterm_hp padn_hp mid 50

* data high, port at padn
Xsst_hn high low low high low low low low low low high padp_hn padn_hn vddc vdda 0 sst
Xpadp_hn padp_hn vdda 0 pad
Xpadn_hn padn_hn vdda 0 pad
Vport_hn port_hn 0 dc {vdd/2} ac 1
Rport_hn port_hn padn_hn 50
Rterm_hn padp_hn mid 50

* data low, port at padp
Xsst_lp low high high low low low low low low low high padp_lp padn_lp vddc vdda 0 sst
Xpadp_lp padp_lp vdda 0 pad
Xpadn_lp padn_lp vdda 0 pad
Vport_lp port_lp 0 dc {vdd/2} ac 1
Rport_lp port_lp padp_lp 50
Rterm_lp padn_lp mid 50

* data low, port at padn
Xsst_ln low high high low low low low low low low high padp_ln padn_ln vddc vdda 0 sst
Xpadp_ln padp_ln vdda 0 pad
Xpadn_ln padn_ln vdda 0 pad
Vport_ln port_ln 0 dc {vdd/2} ac 1
Rport_ln port_ln padn_ln 50
Rterm_ln padp_ln mid 50

* idle, port at padp
Xsst_ip high low low high low low low low low low low padp_ip padn_ip vddc vdda 0 sst
Xpadp_ip padp_ip vdda 0 pad
Xpadn_ip padn_ip vdda 0 pad
Vport_ip port_ip 0 dc {vdd/2} ac 1
Rport_ip port_ip padp_ip 50
Rterm_ip padn_ip mid 50

* idle, port at padn
Xsst_in high low low high low low low low low low low padp_in padn_in vddc vdda 0 sst
Xpadp_in padp_in vdda 0 pad
Xpadn_in padn_in vdda 0 pad
Vport_in port_in 0 dc {vdd/2} ac 1
Rport_in port_in padn_in 50
Rterm_in padp_in mid 50

* measure
.control
ac lin 116 100meg 1.25g
let worst = vecmax(db(2*v(padp_hp)-1))
let next = vecmax(db(2*v(padn_hn)-1))
if next > worst
  let worst = next
end
let next = vecmax(db(2*v(padp_lp)-1))
if next > worst
  let worst = next
end
let next = vecmax(db(2*v(padn_ln)-1))
if next > worst
  let worst = next
end
let next = vecmax(db(2*v(padp_ip)-1))
if next > worst
  let worst = next
end
let next = vecmax(db(2*v(padn_in)-1))
if next > worst
  let worst = next
end
echo "s11_db = $&worst"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
