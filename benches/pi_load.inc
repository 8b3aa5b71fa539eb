* Interpolator bench: CKPI loads and the run

* load, as in segment.sp
Xretime se so ckpi ckpib my myb mx mxb py pyb px pxb vddc 0 retime
Xmain mx my ckpi ckpib main vddc 0 mux2
Xmainb mxb myb ckpi ckpib mainb vddc 0 mux2
Xpost px py ckpi ckpib post vddc 0 mux2
Xpostb pxb pyb ckpi ckpib postb vddc 0 mux2
Xbbpd ci1 cib1 ckpi bb vddc 0 bbpd
Xbbdummy cq1 cqb1 ckpi bbdummy vddc 0 bbpd
Cwckpi ckpi 0 20f
Cwckpib ckpib 0 20f
Cwmy my 0 4f
Cwmyb myb 0 4f
Cwmx mx 0 4f
Cwmxb mxb 0 4f
Cwpy py 0 4f
Cwpyb pyb 0 4f
Cwpx px 0 4f
Cwpxb pxb 0 4f
Cwmain main 0 15f
Cwmainb mainb 0 15f
Cwpost post 0 15f
Cwpostb postb 0 15f
Cwbb bb 0 5f
Cwbbdummy bbdummy 0 5f

* run
* No maximum step is given, because with one ngspice stopped at a clock breakpoint
* with 'timestep too small'. KLU and a 5 ps step ran the sweep four times faster
* than the default solver at 2 ps, with every phase within 0.1 ps at ss. A 10 ps
* step takes a third less again, and on the clock input moved INL by at most 0.14
* degrees and every span and step error by at most 0.3 ps at tt, ss and ff.
.options klu
.tran 10p {stop}
