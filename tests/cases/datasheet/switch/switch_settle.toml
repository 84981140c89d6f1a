# Written by `thoram switch-check` (`make switch-check`) on 2026-12-25; do not edit.
# Bench figures from build/signoff/colswitch/spec/switch/tt/post.log, the switch bench at tt in the last sign-off run;
# on resistances from benches/selector.sp at tt on build/extracted/thoram_colswitch.spice.
corner = "tt"
step_mv = 288.000
band_mv = 5
tolerance = 1.25

[[edge]]
name = "V1 to V4"
rail = "V4"
on_ohm = 7677.6
charge_fc = 40.705
capacitance_ff = 141.34
estimate_ns = 4.399
simulated_ns = 4.638
ratio = 0.948

[[edge]]
name = "V4 to V1"
rail = "V1"
on_ohm = 10748.1
charge_fc = 40.680
capacitance_ff = 141.25
estimate_ns = 6.154
simulated_ns = 5.949
ratio = 1.034
