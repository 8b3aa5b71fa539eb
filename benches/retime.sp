retime window and clock to mux output

* supply
Vdd vddc 0 {vdd}

* clocks
Vck cks 0 pulse(0 {vdd} 100p 50p 50p 350p 800p)
Vckb ckbs 0 pulse({vdd} 0 100p 50p 50p 350p 800p)
Rck cks ck 50
Rckb ckbs ckb 50
* CKPI wire, and the bang-bang flop on ck only
Cck ck 0 30f
Cckb ckb 0 20f

* data
* Steady se = 0 and so = 1 make every mux output switch at every ck edge.
Vse ses 0 pulse(0 0 100p 50p 50p 5n 10n)
Vso sos 0 pulse({vdd} {vdd} 100p 50p 50p 5n 10n)
Rse ses se 50
Rso sos so 50
* the other two segments and the SE/SO wire
Cse se 0 110f
Cso so 0 110f

* retiming
Xret se so ck ckb my myb mx mxb py pyb px pxb vddc 0 retime
Cmy my 0 4f
Cmyb myb 0 4f
Cmx mx 0 4f
Cmxb mxb 0 4f
Cpy py 0 4f
Cpyb pyb 0 4f
Cpx px 0 4f
Cpxb pxb 0 4f

* muxes
Xmain mx my ck ckb main vddc 0 mux2
Xmainb mxb myb ck ckb mainb vddc 0 mux2
Xpost px py ck ckb post vddc 0 mux2
Xpostb pxb pyb ck ckb postb vddc 0 mux2

* load, SST data input and wire
Cmain main 0 75f
Cmainb mainb 0 75f
Cpost post 0 75f
Cpostb postb 0 75f

.tran 1p 2525p

.control
* Every meas goes to /dev/null, so the only figures on stdout are the echoes.
* Vectors kept across runs are made here, before the first analysis, because
* destroy all clears whatever was made inside a transient plot.
let tedge = 1725e-12
let tfrom = tedge - 100e-12
let vh = 0
let half = 0
let clk_to_mux = 1
let setup = 1
let hold = 1
let lo = 0
let hi = 0
let sv = 0
let hv = 0
let td = 0
let pw = 0

* clock to mux output, at the third rising ck edge
tran 1p 2525p
let vh = v(vddc)[0]
let half = vh/2
meas tran tck when v(ck)=$&half rise=1 from=$&tfrom > /dev/null
meas tran tmain when v(main)=$&half cross=1 from=$&tck > /dev/null
meas tran tmainb when v(mainb)=$&half cross=1 from=$&tck > /dev/null
meas tran tpost when v(post)=$&half cross=1 from=$&tck > /dev/null
meas tran tpostb when v(postb)=$&half cross=1 from=$&tck > /dev/null
let clk_to_mux = max(vecmax(tmain), max(vecmax(tmainb), max(vecmax(tpost), vecmax(tpostb)))) - tck
destroy all

* check times
* my must be right before the main mux takes it at the falling edge, and the
* odd flop is read through mx just before the next rising edge.
let tmy = tedge + 350e-12
let tmx = tedge + 750e-12

* setup, data rising before the edge
let lo = -100e-12
let hi = 300e-12
while hi - lo > 1e-12
  let sv = (lo + hi)/2
  let td = tedge - sv - 25e-12
  alter @vse[pulse] = [ 0 $&vh $&td 50p 50p 5n 10n ]
  alter @vso[pulse] = [ 0 $&vh $&td 50p 50p 5n 10n ]
  tran 1p 2525p
  meas tran tck when v(ck)=$&half rise=1 from=$&tfrom > /dev/null
  meas tran tse when v(se)=$&half rise=1 > /dev/null
  meas tran tso when v(so)=$&half rise=1 > /dev/null
  meas tran vmy find v(my) at=$&tmy > /dev/null
  meas tran vmx find v(mx) at=$&tmx > /dev/null
  if (vmy > half) & (vmx > half)
    let hi = sv
    let setup = max(tck - tse, tck - tso)
  else
    let lo = sv
  end
  destroy all
end

* hold, data falling after the edge
let lo = -100e-12
let hi = 300e-12
while hi - lo > 1e-12
  let hv = (lo + hi)/2
  let pw = tedge + hv - 1375e-12
  alter @vse[pulse] = [ 0 $&vh 1300p 50p 50p $&pw 10n ]
  alter @vso[pulse] = [ 0 $&vh 1300p 50p 50p $&pw 10n ]
  tran 1p 2525p
  meas tran tck when v(ck)=$&half rise=1 from=$&tfrom > /dev/null
  meas tran tse when v(se)=$&half fall=1 > /dev/null
  meas tran tso when v(so)=$&half fall=1 > /dev/null
  meas tran vmy find v(my) at=$&tmy > /dev/null
  meas tran vmx find v(mx) at=$&tmx > /dev/null
  if (vmy > half) & (vmx > half)
    let hi = hv
    let hold = max(tse - tck, tso - tck)
  else
    let lo = hv
  end
  destroy all
end

* figures
* A search that never passed leaves 1 s behind, which fails any limit.
let setup_ps = setup*1e12
let hold_ps = hold*1e12
let clk_to_mux_ps = clk_to_mux*1e12
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "clk_to_mux_ps = $&clk_to_mux_ps"
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
