* thoram_colswitch on 32 cells of a column holding data
* written by `python3 -m thoram.switchbench`; do not edit
Xcol bl blb vddc wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl vss v1 v2 v3 v4 s1b s2b s3b s4b thoram_switched_column32

* the periphery: bitlines precharged, every wordline low
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vwl wl 0 0
Vvss vss 0 0

* level rails
Vv1 v1 0 {v1}
Vv2 v2 0 {v2}
Vv3 v3 0 {v3}
Vv4 v4 0 {v4}

* selects, low at VSS and high at V4; sel picks the operating point's selection,
* and the transient moves it from V1 to V4 and back
.param sel=1
Vs1b s1b 0 PULSE({(sel == 1) ? 0 : v4} {v4} 2n 0.1n 0.1n 19.9n 80n)
Vs2b s2b 0 PULSE({(sel == 2) ? 0 : v4} {v4} 2n 0.1n 0.1n 19.9n 80n)
Vs3b s3b 0 PULSE({(sel == 3) ? 0 : v4} {v4} 2n 0.1n 0.1n 19.9n 80n)
Vs4b s4b 0 PULSE({(sel == 4) ? 0 : v4} 0 2n 0.1n 0.1n 19.9n 80n)

* every storage node set to its value, or the 32 cells can settle undecided
.nodeset v(xcol.xr0c0.q)={v1} v(xcol.xr0c0.qb)=0
.nodeset v(xcol.xr1c0.qb)={v1} v(xcol.xr1c0.q)=0
.nodeset v(xcol.xr2c0.q)={v1} v(xcol.xr2c0.qb)=0
.nodeset v(xcol.xr3c0.qb)={v1} v(xcol.xr3c0.q)=0
.nodeset v(xcol.xr4c0.q)={v1} v(xcol.xr4c0.qb)=0
.nodeset v(xcol.xr5c0.qb)={v1} v(xcol.xr5c0.q)=0
.nodeset v(xcol.xr6c0.q)={v1} v(xcol.xr6c0.qb)=0
.nodeset v(xcol.xr7c0.qb)={v1} v(xcol.xr7c0.q)=0
.nodeset v(xcol.xr8c0.q)={v1} v(xcol.xr8c0.qb)=0
.nodeset v(xcol.xr9c0.qb)={v1} v(xcol.xr9c0.q)=0
.nodeset v(xcol.xr10c0.q)={v1} v(xcol.xr10c0.qb)=0
.nodeset v(xcol.xr11c0.qb)={v1} v(xcol.xr11c0.q)=0
.nodeset v(xcol.xr12c0.q)={v1} v(xcol.xr12c0.qb)=0
.nodeset v(xcol.xr13c0.qb)={v1} v(xcol.xr13c0.q)=0
.nodeset v(xcol.xr14c0.q)={v1} v(xcol.xr14c0.qb)=0
.nodeset v(xcol.xr15c0.qb)={v1} v(xcol.xr15c0.q)=0
.nodeset v(xcol.xr16c0.q)={v1} v(xcol.xr16c0.qb)=0
.nodeset v(xcol.xr17c0.qb)={v1} v(xcol.xr17c0.q)=0
.nodeset v(xcol.xr18c0.q)={v1} v(xcol.xr18c0.qb)=0
.nodeset v(xcol.xr19c0.qb)={v1} v(xcol.xr19c0.q)=0
.nodeset v(xcol.xr20c0.q)={v1} v(xcol.xr20c0.qb)=0
.nodeset v(xcol.xr21c0.qb)={v1} v(xcol.xr21c0.q)=0
.nodeset v(xcol.xr22c0.q)={v1} v(xcol.xr22c0.qb)=0
.nodeset v(xcol.xr23c0.qb)={v1} v(xcol.xr23c0.q)=0
.nodeset v(xcol.xr24c0.q)={v1} v(xcol.xr24c0.qb)=0
.nodeset v(xcol.xr25c0.qb)={v1} v(xcol.xr25c0.q)=0
.nodeset v(xcol.xr26c0.q)={v1} v(xcol.xr26c0.qb)=0
.nodeset v(xcol.xr27c0.qb)={v1} v(xcol.xr27c0.q)=0
.nodeset v(xcol.xr28c0.q)={v1} v(xcol.xr28c0.qb)=0
.nodeset v(xcol.xr29c0.qb)={v1} v(xcol.xr29c0.q)=0
.nodeset v(xcol.xr30c0.q)={v1} v(xcol.xr30c0.qb)=0
.nodeset v(xcol.xr31c0.qb)={v1} v(xcol.xr31c0.q)=0

.control
set num_threads=1
alterparam sel = 1
reset
op
wrdata dc1.txt v(vddc) i(vv1) i(vv2) i(vv3) i(vv4) v(xcol.xr0c0.q) v(xcol.xr0c0.qb) v(xcol.xr1c0.q) v(xcol.xr1c0.qb) v(xcol.xr2c0.q) v(xcol.xr2c0.qb) v(xcol.xr3c0.q) v(xcol.xr3c0.qb) v(xcol.xr4c0.q) v(xcol.xr4c0.qb) v(xcol.xr5c0.q) v(xcol.xr5c0.qb) v(xcol.xr6c0.q) v(xcol.xr6c0.qb) v(xcol.xr7c0.q) v(xcol.xr7c0.qb) v(xcol.xr8c0.q) v(xcol.xr8c0.qb) v(xcol.xr9c0.q) v(xcol.xr9c0.qb) v(xcol.xr10c0.q) v(xcol.xr10c0.qb) v(xcol.xr11c0.q) v(xcol.xr11c0.qb) v(xcol.xr12c0.q) v(xcol.xr12c0.qb) v(xcol.xr13c0.q) v(xcol.xr13c0.qb) v(xcol.xr14c0.q) v(xcol.xr14c0.qb) v(xcol.xr15c0.q) v(xcol.xr15c0.qb) v(xcol.xr16c0.q) v(xcol.xr16c0.qb) v(xcol.xr17c0.q) v(xcol.xr17c0.qb) v(xcol.xr18c0.q) v(xcol.xr18c0.qb) v(xcol.xr19c0.q) v(xcol.xr19c0.qb) v(xcol.xr20c0.q) v(xcol.xr20c0.qb) v(xcol.xr21c0.q) v(xcol.xr21c0.qb) v(xcol.xr22c0.q) v(xcol.xr22c0.qb) v(xcol.xr23c0.q) v(xcol.xr23c0.qb) v(xcol.xr24c0.q) v(xcol.xr24c0.qb) v(xcol.xr25c0.q) v(xcol.xr25c0.qb) v(xcol.xr26c0.q) v(xcol.xr26c0.qb) v(xcol.xr27c0.q) v(xcol.xr27c0.qb) v(xcol.xr28c0.q) v(xcol.xr28c0.qb) v(xcol.xr29c0.q) v(xcol.xr29c0.qb) v(xcol.xr30c0.q) v(xcol.xr30c0.qb) v(xcol.xr31c0.q) v(xcol.xr31c0.qb)
alterparam sel = 2
reset
op
wrdata dc2.txt v(vddc) i(vv1) i(vv2) i(vv3) i(vv4) v(xcol.xr0c0.q) v(xcol.xr0c0.qb) v(xcol.xr1c0.q) v(xcol.xr1c0.qb) v(xcol.xr2c0.q) v(xcol.xr2c0.qb) v(xcol.xr3c0.q) v(xcol.xr3c0.qb) v(xcol.xr4c0.q) v(xcol.xr4c0.qb) v(xcol.xr5c0.q) v(xcol.xr5c0.qb) v(xcol.xr6c0.q) v(xcol.xr6c0.qb) v(xcol.xr7c0.q) v(xcol.xr7c0.qb) v(xcol.xr8c0.q) v(xcol.xr8c0.qb) v(xcol.xr9c0.q) v(xcol.xr9c0.qb) v(xcol.xr10c0.q) v(xcol.xr10c0.qb) v(xcol.xr11c0.q) v(xcol.xr11c0.qb) v(xcol.xr12c0.q) v(xcol.xr12c0.qb) v(xcol.xr13c0.q) v(xcol.xr13c0.qb) v(xcol.xr14c0.q) v(xcol.xr14c0.qb) v(xcol.xr15c0.q) v(xcol.xr15c0.qb) v(xcol.xr16c0.q) v(xcol.xr16c0.qb) v(xcol.xr17c0.q) v(xcol.xr17c0.qb) v(xcol.xr18c0.q) v(xcol.xr18c0.qb) v(xcol.xr19c0.q) v(xcol.xr19c0.qb) v(xcol.xr20c0.q) v(xcol.xr20c0.qb) v(xcol.xr21c0.q) v(xcol.xr21c0.qb) v(xcol.xr22c0.q) v(xcol.xr22c0.qb) v(xcol.xr23c0.q) v(xcol.xr23c0.qb) v(xcol.xr24c0.q) v(xcol.xr24c0.qb) v(xcol.xr25c0.q) v(xcol.xr25c0.qb) v(xcol.xr26c0.q) v(xcol.xr26c0.qb) v(xcol.xr27c0.q) v(xcol.xr27c0.qb) v(xcol.xr28c0.q) v(xcol.xr28c0.qb) v(xcol.xr29c0.q) v(xcol.xr29c0.qb) v(xcol.xr30c0.q) v(xcol.xr30c0.qb) v(xcol.xr31c0.q) v(xcol.xr31c0.qb)
alterparam sel = 3
reset
op
wrdata dc3.txt v(vddc) i(vv1) i(vv2) i(vv3) i(vv4) v(xcol.xr0c0.q) v(xcol.xr0c0.qb) v(xcol.xr1c0.q) v(xcol.xr1c0.qb) v(xcol.xr2c0.q) v(xcol.xr2c0.qb) v(xcol.xr3c0.q) v(xcol.xr3c0.qb) v(xcol.xr4c0.q) v(xcol.xr4c0.qb) v(xcol.xr5c0.q) v(xcol.xr5c0.qb) v(xcol.xr6c0.q) v(xcol.xr6c0.qb) v(xcol.xr7c0.q) v(xcol.xr7c0.qb) v(xcol.xr8c0.q) v(xcol.xr8c0.qb) v(xcol.xr9c0.q) v(xcol.xr9c0.qb) v(xcol.xr10c0.q) v(xcol.xr10c0.qb) v(xcol.xr11c0.q) v(xcol.xr11c0.qb) v(xcol.xr12c0.q) v(xcol.xr12c0.qb) v(xcol.xr13c0.q) v(xcol.xr13c0.qb) v(xcol.xr14c0.q) v(xcol.xr14c0.qb) v(xcol.xr15c0.q) v(xcol.xr15c0.qb) v(xcol.xr16c0.q) v(xcol.xr16c0.qb) v(xcol.xr17c0.q) v(xcol.xr17c0.qb) v(xcol.xr18c0.q) v(xcol.xr18c0.qb) v(xcol.xr19c0.q) v(xcol.xr19c0.qb) v(xcol.xr20c0.q) v(xcol.xr20c0.qb) v(xcol.xr21c0.q) v(xcol.xr21c0.qb) v(xcol.xr22c0.q) v(xcol.xr22c0.qb) v(xcol.xr23c0.q) v(xcol.xr23c0.qb) v(xcol.xr24c0.q) v(xcol.xr24c0.qb) v(xcol.xr25c0.q) v(xcol.xr25c0.qb) v(xcol.xr26c0.q) v(xcol.xr26c0.qb) v(xcol.xr27c0.q) v(xcol.xr27c0.qb) v(xcol.xr28c0.q) v(xcol.xr28c0.qb) v(xcol.xr29c0.q) v(xcol.xr29c0.qb) v(xcol.xr30c0.q) v(xcol.xr30c0.qb) v(xcol.xr31c0.q) v(xcol.xr31c0.qb)
alterparam sel = 4
reset
op
wrdata dc4.txt v(vddc) i(vv1) i(vv2) i(vv3) i(vv4) v(xcol.xr0c0.q) v(xcol.xr0c0.qb) v(xcol.xr1c0.q) v(xcol.xr1c0.qb) v(xcol.xr2c0.q) v(xcol.xr2c0.qb) v(xcol.xr3c0.q) v(xcol.xr3c0.qb) v(xcol.xr4c0.q) v(xcol.xr4c0.qb) v(xcol.xr5c0.q) v(xcol.xr5c0.qb) v(xcol.xr6c0.q) v(xcol.xr6c0.qb) v(xcol.xr7c0.q) v(xcol.xr7c0.qb) v(xcol.xr8c0.q) v(xcol.xr8c0.qb) v(xcol.xr9c0.q) v(xcol.xr9c0.qb) v(xcol.xr10c0.q) v(xcol.xr10c0.qb) v(xcol.xr11c0.q) v(xcol.xr11c0.qb) v(xcol.xr12c0.q) v(xcol.xr12c0.qb) v(xcol.xr13c0.q) v(xcol.xr13c0.qb) v(xcol.xr14c0.q) v(xcol.xr14c0.qb) v(xcol.xr15c0.q) v(xcol.xr15c0.qb) v(xcol.xr16c0.q) v(xcol.xr16c0.qb) v(xcol.xr17c0.q) v(xcol.xr17c0.qb) v(xcol.xr18c0.q) v(xcol.xr18c0.qb) v(xcol.xr19c0.q) v(xcol.xr19c0.qb) v(xcol.xr20c0.q) v(xcol.xr20c0.qb) v(xcol.xr21c0.q) v(xcol.xr21c0.qb) v(xcol.xr22c0.q) v(xcol.xr22c0.qb) v(xcol.xr23c0.q) v(xcol.xr23c0.qb) v(xcol.xr24c0.q) v(xcol.xr24c0.qb) v(xcol.xr25c0.q) v(xcol.xr25c0.qb) v(xcol.xr26c0.q) v(xcol.xr26c0.qb) v(xcol.xr27c0.q) v(xcol.xr27c0.qb) v(xcol.xr28c0.q) v(xcol.xr28c0.qb) v(xcol.xr29c0.q) v(xcol.xr29c0.qb) v(xcol.xr30c0.q) v(xcol.xr30c0.qb) v(xcol.xr31c0.q) v(xcol.xr31c0.qb)
alterparam sel = 1
reset
tran 10p 42n
wrdata transient.txt v(vddc) v(s1b) v(s4b) i(vv1) i(vv2) i(vv3) i(vv4)
let last = length(time) - 1
let end0 = v(xcol.xr0c0.q)[last] - v(xcol.xr0c0.qb)[last]
let end1 = v(xcol.xr1c0.q)[last] - v(xcol.xr1c0.qb)[last]
let end2 = v(xcol.xr2c0.q)[last] - v(xcol.xr2c0.qb)[last]
let end3 = v(xcol.xr3c0.q)[last] - v(xcol.xr3c0.qb)[last]
let end4 = v(xcol.xr4c0.q)[last] - v(xcol.xr4c0.qb)[last]
let end5 = v(xcol.xr5c0.q)[last] - v(xcol.xr5c0.qb)[last]
let end6 = v(xcol.xr6c0.q)[last] - v(xcol.xr6c0.qb)[last]
let end7 = v(xcol.xr7c0.q)[last] - v(xcol.xr7c0.qb)[last]
let end8 = v(xcol.xr8c0.q)[last] - v(xcol.xr8c0.qb)[last]
let end9 = v(xcol.xr9c0.q)[last] - v(xcol.xr9c0.qb)[last]
let end10 = v(xcol.xr10c0.q)[last] - v(xcol.xr10c0.qb)[last]
let end11 = v(xcol.xr11c0.q)[last] - v(xcol.xr11c0.qb)[last]
let end12 = v(xcol.xr12c0.q)[last] - v(xcol.xr12c0.qb)[last]
let end13 = v(xcol.xr13c0.q)[last] - v(xcol.xr13c0.qb)[last]
let end14 = v(xcol.xr14c0.q)[last] - v(xcol.xr14c0.qb)[last]
let end15 = v(xcol.xr15c0.q)[last] - v(xcol.xr15c0.qb)[last]
let end16 = v(xcol.xr16c0.q)[last] - v(xcol.xr16c0.qb)[last]
let end17 = v(xcol.xr17c0.q)[last] - v(xcol.xr17c0.qb)[last]
let end18 = v(xcol.xr18c0.q)[last] - v(xcol.xr18c0.qb)[last]
let end19 = v(xcol.xr19c0.q)[last] - v(xcol.xr19c0.qb)[last]
let end20 = v(xcol.xr20c0.q)[last] - v(xcol.xr20c0.qb)[last]
let end21 = v(xcol.xr21c0.q)[last] - v(xcol.xr21c0.qb)[last]
let end22 = v(xcol.xr22c0.q)[last] - v(xcol.xr22c0.qb)[last]
let end23 = v(xcol.xr23c0.q)[last] - v(xcol.xr23c0.qb)[last]
let end24 = v(xcol.xr24c0.q)[last] - v(xcol.xr24c0.qb)[last]
let end25 = v(xcol.xr25c0.q)[last] - v(xcol.xr25c0.qb)[last]
let end26 = v(xcol.xr26c0.q)[last] - v(xcol.xr26c0.qb)[last]
let end27 = v(xcol.xr27c0.q)[last] - v(xcol.xr27c0.qb)[last]
let end28 = v(xcol.xr28c0.q)[last] - v(xcol.xr28c0.qb)[last]
let end29 = v(xcol.xr29c0.q)[last] - v(xcol.xr29c0.qb)[last]
let end30 = v(xcol.xr30c0.q)[last] - v(xcol.xr30c0.qb)[last]
let end31 = v(xcol.xr31c0.q)[last] - v(xcol.xr31c0.qb)[last]
let supply_end = v(vddc)[last]
wrdata end.txt supply_end end0 end1 end2 end3 end4 end5 end6 end7 end8 end9 end10 end11 end12 end13 end14 end15 end16 end17 end18 end19 end20 end21 end22 end23 end24 end25 end26 end27 end28 end29 end30 end31
.endc
.end
