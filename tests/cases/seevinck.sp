* thoram half cells closed through Seevinck's series noise sources
* Four loops: each start state under each noise polarity. In a loop, half cell 1 drives
* q from the input in1 and half cell 2 drives qb from in2, as PU1/PD1/PG1 and PU2/PD2/PG2.

Vwl wl 0 {wl}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vvddc vddc 0 {vddc}

* The series sources are VCVS copies of Vnoise, so one DC sweep moves all eight together.
Vnoise noise 0 0

* q low, noise raising q and lowering qb
X1_low_up in1_low_up q_low_up bl wl vddc 0 thoram_halfcell
X2_low_up in2_low_up qb_low_up blb wl vddc 0 thoram_halfcell
E1_low_up in1_low_up qb_low_up noise 0 -1
E2_low_up in2_low_up q_low_up noise 0 1

* q low, noise lowering q and raising qb
X1_low_down in1_low_down q_low_down bl wl vddc 0 thoram_halfcell
X2_low_down in2_low_down qb_low_down blb wl vddc 0 thoram_halfcell
E1_low_down in1_low_down qb_low_down noise 0 1
E2_low_down in2_low_down q_low_down noise 0 -1

* q high, noise raising q and lowering qb
X1_high_up in1_high_up q_high_up bl wl vddc 0 thoram_halfcell
X2_high_up in2_high_up qb_high_up blb wl vddc 0 thoram_halfcell
E1_high_up in1_high_up qb_high_up noise 0 -1
E2_high_up in2_high_up q_high_up noise 0 1

* q high, noise lowering q and raising qb
X1_high_down in1_high_down q_high_down bl wl vddc 0 thoram_halfcell
X2_high_down in2_high_down qb_high_down blb wl vddc 0 thoram_halfcell
E1_high_down in1_high_down qb_high_down noise 0 1
E2_high_down in2_high_down q_high_down noise 0 -1

.nodeset v(q_low_up)=0 v(qb_low_up)={vddc} v(q_low_down)=0 v(qb_low_down)={vddc}
.nodeset v(q_high_up)={vddc} v(qb_high_up)=0 v(q_high_down)={vddc} v(qb_high_down)=0

.csparam noise_top={vddc/2}

.control
set num_threads=1
dc Vnoise 0 $&noise_top 0.5m
wrdata seevinck.txt v(q_low_up) v(qb_low_up) v(q_low_down) v(qb_low_down) v(q_high_up) v(qb_high_up) v(q_high_down) v(qb_high_down)
.endc
.end
