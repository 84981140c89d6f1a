* on resistance of the selected selector of thoram_colswitch, VDDC held 1 mV under its rail
Xsw v1 v2 v3 v4 s1b s2b s3b s4b vddc 0 thoram_colswitch

Vv1 v1 0 {v1}
Vv2 v2 0 {v2}
Vv3 v3 0 {v3}
Vv4 v4 0 {v4}
Vs1b s1b 0 {(sel == 1) ? 0 : v4}
Vs2b s2b 0 {(sel == 2) ? 0 : v4}
Vs3b s3b 0 {(sel == 3) ? 0 : v4}
Vs4b s4b 0 {(sel == 4) ? 0 : v4}
Vvddc vddc 0 {((sel == 1) ? v1 : (sel == 2) ? v2 : (sel == 3) ? v3 : v4) - 0.001}

.control
set num_threads=1
op
let on_ohm = 0.001 / i(vvddc)
echo "on_ohm = $&on_ohm"
.endc
.end
