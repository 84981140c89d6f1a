The behavioural model `verilog/thoram_colswitch.v` connects VDDC to the rail whose active-low select is 0 while the other three selects are 1, so it tells which of V1 to V4 feeds the column but carries no level, and a rail that is on is simply a logic 1. Any other select pattern (none low, two or more low, a select at X or Z), a selected rail at X or Z and, with `USE_POWER_PINS` defined, a VSS other than 0 make VDDC unknown, and every `thoram_bitcell` model on that VDDC then holds X until it is written again. VDDC follows a change of selection 1 ps after the select edge, which is not a settle time (the model has none) but keeps Icarus from passing a zero-width X to the column while the bits of one select assignment reach the ports one at a time. The selects must therefore change in one step, because two selects low or none low for longer than 1 ps clears the column in the model, even where the circuit might ride through. The level error of VDDC, its droop under load and the leakage into the rails that are not selected are not modelled, and are left to the sign-off rows of the switch.
