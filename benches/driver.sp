Driver from retime to electrode input, post tap off and at its largest

* supplies, one pair for each copy of the driver
Vcoff vddc_off 0 {vdd}
Vaoff vdda_off 0 {vdd}
Vcmax vddc_max 0 {vdd}
Vamax vdda_max 0 {vdd}

* clocks
Vck ck_src 0 pulse(0 {vdd} 200p 50p 50p 350p 800p)
Rck ck_src ck 50
Vckb ckb_src 0 pulse({vdd} 0 200p 50p 50p 350p 800p)
Rckb ckb_src ckb 50

* data, serial pattern 0000111000011110001111100000111000111100001110000011110000 split into even and odd bits
Vse se_src 0 pwl(
+ 0 {0} 1400p {0} 1450p {vdd} 3000p {vdd} 3050p {0} 4600p {0} 4650p {vdd}
+ 6200p {vdd} 6250p {0} 7000p {0} 7050p {vdd} 9400p {vdd} 9450p {0} 11000p {0} 11050p {vdd}
+ 12600p {vdd} 12650p {0} 13400p {0} 13450p {vdd} 15000p {vdd} 15050p {0} 16600p {0} 16650p {vdd}
+ 18200p {vdd} 18250p {0} 19800p {0} 19850p {vdd} 21400p {vdd} 21450p {0}
+ )
Vso so_src 0 pwl(
+ 0 {0} 1400p {0} 1450p {vdd} 2200p {vdd} 2250p {0} 3800p {0} 3850p {vdd}
+ 5400p {vdd} 5450p {0} 7000p {0} 7050p {vdd} 8600p {vdd} 8650p {0} 11000p {0} 11050p {vdd}
+ 11800p {vdd} 11850p {0} 13400p {0} 13450p {vdd} 15000p {vdd} 15050p {0} 16600p {0} 16650p {vdd}
+ 17400p {vdd} 17450p {0} 19800p {0} 19850p {vdd} 21400p {vdd} 21450p {0}
+ )
Rse se_src se 50
Rso so_src so 50

* static controls
Ven en 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* post tap off
Xret_off se so ck ckb my_off myb_off mx_off mxb_off py_off pyb_off px_off pxb_off vddc_off 0 retime
Xmain_off mx_off my_off ck ckb main_off vddc_off 0 mux2
Xmainb_off mxb_off myb_off ck ckb mainb_off vddc_off 0 mux2
Xpost_off px_off py_off ck ckb post_off vddc_off 0 mux2
Xpostb_off pxb_off pyb_off ck ckb postb_off vddc_off 0 mux2
Xsst_off main_off mainb_off post_off postb_off low low low low low low en padp_off padn_off vddc_off vdda_off 0 sst
Xpadp_off padp_off vdda_off 0 pad
Xpadn_off padn_off vdda_off 0 pad
Xch_off padp_off padn_off ep_off en_off channel

* post tap at six slices
Xret_max se so ck ckb my_max myb_max mx_max mxb_max py_max pyb_max px_max pxb_max vddc_max 0 retime
Xmain_max mx_max my_max ck ckb main_max vddc_max 0 mux2
Xmainb_max mxb_max myb_max ck ckb mainb_max vddc_max 0 mux2
Xpost_max px_max py_max ck ckb post_max vddc_max 0 mux2
Xpostb_max pxb_max pyb_max ck ckb postb_max vddc_max 0 mux2
Xsst_max main_max mainb_max post_max postb_max high high high high high high en padp_max padn_max vddc_max vdda_max 0 sst
Xpadp_max padp_max vdda_max 0 pad
Xpadn_max padn_max vdda_max 0 pad
Xch_max padp_max padn_max ep_max en_max channel

* wire loads
Cw1 my_off 0 10f
Cw2 myb_off 0 10f
Cw3 mx_off 0 10f
Cw4 mxb_off 0 10f
Cw5 py_off 0 10f
Cw6 pyb_off 0 10f
Cw7 px_off 0 10f
Cw8 pxb_off 0 10f
Cw9 main_off 0 20f
Cw10 mainb_off 0 20f
Cw11 post_off 0 20f
Cw12 postb_off 0 20f
Cw13 my_max 0 10f
Cw14 myb_max 0 10f
Cw15 mx_max 0 10f
Cw16 mxb_max 0 10f
Cw17 py_max 0 10f
Cw18 pyb_max 0 10f
Cw19 px_max 0 10f
Cw20 pxb_max 0 10f
Cw21 main_max 0 20f
Cw22 mainb_max 0 20f
Cw23 post_max 0 20f
Cw24 postb_max 0 20f

.include benches/channel.sp

* measure
.control
tran 10p 24.4n
set wr_singlescale
set wr_vecnames
wrdata driver_off.txt v(ep_off) v(en_off)
wrdata driver_max.txt v(ep_max) v(en_max)
shell sh $ROOT/scripts/ngspice_cpu.sh
.endc
.end
