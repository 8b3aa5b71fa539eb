ser10 bench: clock input, divider and both serialisers, t_ser and loop slack

.param per_ps=800
.param per={per_ps*1p}
.param edge=50p
.param start=100p

* supply
Vddc vddc 0 {vdd}

* clocks
Vcki srci 0 PULSE(0 {vdd} {start} {edge} {edge} {per/2-edge} {per})
Vckq srcq 0 PULSE(0 {vdd} {start+per/4} {edge} {edge} {per/2-edge} {per})
Vckib srcib 0 PULSE(0 {vdd} {start+per/2} {edge} {edge} {per/2-edge} {per})
Vckqb srcqb 0 PULSE(0 {vdd} {start+3*per/4} {edge} {edge} {per/2-edge} {per})
Rcki srci cki 50
Rckq srcq ckq 50
Rckib srcib ckib 50
Rckqb srcqb ckqb 50

* mode
* B's clock runs from period 1 to period 16 and is held before and after, where the
* post script counts its edges. pam4 moves while CKI is high, with both serialiser
* clocks already high, so B's clock starts and stops on whole periods.
.param pam4_on={start+1.25*per}
.param pam4_off={start+16.25*per}
Vpam4 pam4 0 PWL(0 0 {pam4_on} 0 {pam4_on+edge} {vdd} {pam4_off} {vdd} {pam4_off+edge} 0)

* clock input
Xckin cki ckq ckib ckqb pam4 ckd cks cksb ci1 cq1 cib1 cqb1 ci2 cq2 cib2 cqb2 ci3 cq3 cib3 cqb3
+ vddc 0 ckin

* segment phases, wire and interpolator input
Cci1 ci1 0 50f
Ccq1 cq1 0 50f
Ccib1 cib1 0 50f
Ccqb1 cqb1 0 50f
Cci2 ci2 0 50f
Ccq2 cq2 0 50f
Ccib2 cib2 0 50f
Ccqb2 cqb2 0 50f
Cci3 ci3 0 50f
Ccq3 cq3 0 50f
Ccib3 cib3 0 50f
Ccqb3 cqb3 0 50f

* divider
* rst falls in the middle of period 2, so edge 3 raises ckw and edge 7 loads the word.
Vrst rst 0 PWL(0 {vdd} {start+2.5*per} {vdd} {start+2.5*per+edge} 0)
Cwckd ckd 0 30f
Xdiv5 ckd rst ckw ld vddc 0 div5
Cwckw ckw 0 20f
Cwld ld 0 15f

* word
* Neither stream repeats under a shift, so a late load or a reversed word shows.
Vd0 d0 0 {vdd}
Vd1 d1 0 0
Vd2 d2 0 {vdd}
Vd3 d3 0 {vdd}
Vd4 d4 0 0
Vd5 d5 0 {vdd}
Vd6 d6 0 {vdd}
Vd7 d7 0 0
Vd8 d8 0 0
Vd9 d9 0 0

* word of serialiser B
* Its streams differ from A's under every shift, so a B fed from A's word or trunk shows.
Vdb0 db0 0 0
Vdb1 db1 0 {vdd}
Vdb2 db2 0 {vdd}
Vdb3 db3 0 0
Vdb4 db4 0 {vdd}
Vdb5 db5 0 0
Vdb6 db6 0 {vdd}
Vdb7 db7 0 {vdd}
Vdb8 db8 0 0
Vdb9 db9 0 0

* serialisers
Cwcks cks 0 30f
Xser10 cks ld d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 se so vddc 0 ser10
Cwcksb cksb 0 30f
Xser10b cksb ld db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 se_b so_b vddc 0 ser10

* load
* 100 fF of trunk and three select inputs on each stream
Cse se 0 150f
Cso so 0 150f
Cse_b se_b 0 150f
Cso_b so_b 0 150f

* measure
* Two words are checked after the load at edge 7. At 800 ps the clock-to-output delays are
* taken first, and every run then samples each bit half a period after that latest delay.
.control
set wr_singlescale
set wr_vecnames
set lastpass = 0
set latency = 0
foreach period 800 700 650 600 550 500 450 400
  alterparam per_ps = $period
  reset
  let period = $period * 1e-12
  let tstop = 100e-12 + 18 * period
  tran 10p $&tstop

  let vmid = v(vddc)[0] / 2
  let word = vector(10)
  let word[0] = v(d0)[0] gt vmid
  let word[1] = v(d1)[0] gt vmid
  let word[2] = v(d2)[0] gt vmid
  let word[3] = v(d3)[0] gt vmid
  let word[4] = v(d4)[0] gt vmid
  let word[5] = v(d5)[0] gt vmid
  let word[6] = v(d6)[0] gt vmid
  let word[7] = v(d7)[0] gt vmid
  let word[8] = v(d8)[0] gt vmid
  let word[9] = v(d9)[0] gt vmid
  let errors = 0

  if $period eq 800
    let latest = 0
    let earliest = 1
    let bit = 1
    while bit lt 10
      let slot = bit - 5 * (bit gt 4)
      let prevslot = slot eq 0 ? 4 : slot - 1
      let tedge = 100e-12 + (7 + bit) * period
      let tck = -1
      meas tran tck when v(cks)=$&vmid rise=1 td=$&tedge > /dev/null
      if word[2 * slot] ne word[2 * prevslot]
        let tout = -1
        meas tran tout when v(se)=$&vmid cross=1 td=$&tck > /dev/null
        let delay = tout - tck
        if (tout lt 0) or (tck lt 0)
          let errors = errors + 1
        end
        let latest = latest gt delay ? latest : delay
        let earliest = earliest lt delay ? earliest : delay
      end
      if word[2 * slot + 1] ne word[2 * prevslot + 1]
        let tout = -1
        meas tran tout when v(so)=$&vmid cross=1 td=$&tck > /dev/null
        let delay = tout - tck
        if (tout lt 0) or (tck lt 0)
          let errors = errors + 1
        end
        let latest = latest gt delay ? latest : delay
        let earliest = earliest lt delay ? earliest : delay
      end
      let bit = bit + 1
    end
    let tser_max = latest * 1e12
    let tser_min = earliest * 1e12
    set tser_max = "$&tser_max"
    set tser_min = "$&tser_min"
    set latency = "$&latest"
    wrdata ser10_phases.txt v(vddc) v(ci1) v(cq1) v(cib1) v(cqb1) v(ci2) v(cq2) v(cib2) v(cqb2) v(ci3) v(cq3) v(cib3) v(cqb3)

    wrdata ser10b.txt v(vddc) v(pam4) v(ld) v(cks) v(cksb) v(se_b) v(so_b) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) v(db7) v(db8) v(db9)
  end

  let bit = 0
  while bit lt 10
    let slot = bit - 5 * (bit gt 4)
    let tedge = 100e-12 + (7 + bit) * period
    let tck = -1
    meas tran tck when v(cks)=$&vmid rise=1 td=$&tedge > /dev/null
    if tck lt 0
      let errors = errors + 1
    end
    let tsample = tck + $latency + period / 2
    let sampled = -1
    meas tran sampled find v(se) at=$&tsample > /dev/null
    if (sampled gt vmid) ne word[2 * slot]
      let errors = errors + 1
    end
    let sampled = -1
    meas tran sampled find v(so) at=$&tsample > /dev/null
    if (sampled gt vmid) ne word[2 * slot + 1]
      let errors = errors + 1
    end
    let bit = bit + 1
  end

  if errors gt 0
    echo "ser10 sequence wrong at period $period ps with $&errors bad samples"
    break
  end
  set lastpass = $period
end

if $lastpass gt 0
  echo "t_ser_ps = $tser_max"
  echo "t_ser_min_ps = $tser_min"
  let slack = 800 - $lastpass
  echo "loop_slack_ps = $&slack"
else
  echo "ser10 fails at the 800 ps period, no loop slack"
end
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc

.end
