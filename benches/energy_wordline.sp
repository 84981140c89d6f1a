* thoram_column16 energy check: WL15 pulses through the column bench's driver, one for each input width of the read
* written by `python3 -m thoram.study.energy` from thoram/study/energy.py; do not edit

* The column's own cell is lumped with the other 31 of the row, which takes this run
* from 24 s to 8 s. The read holds the width it gives on the drawn column.
Vvdd vdd 0 {vdd}
XDwl15_N1 wl15_1 wl15_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl15_P1 wl15_1 wl15_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl15_N2 wl15 wl15_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl15_P2 wl15 wl15_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL15 wl15 0 73.12f

* input widths 80, 85, 90, 95, 100, 105, 110, 115, 120, 125, 130, 135, 140, 145, 150, 160, 170, 180, 190, 200, 210, 220, 230, 240, 250, 260, 270, 280, 290, 300, 310, 320, 330, 340 ps
Vwl15_in wl15_in 0 PWL(
+ 0n 0 1n 0 1.02n {vdd} 1.08n {vdd}
+ 1.1n 0 1.7n 0 1.72n {vdd} 1.785n {vdd}
+ 1.805n 0 2.4n 0 2.42n {vdd} 2.49n {vdd}
+ 2.51n 0 3.1n 0 3.12n {vdd} 3.195n {vdd}
+ 3.215n 0 3.8n 0 3.82n {vdd} 3.9n {vdd}
+ 3.92n 0 4.5n 0 4.52n {vdd} 4.605n {vdd}
+ 4.625n 0 5.2n 0 5.22n {vdd} 5.31n {vdd}
+ 5.33n 0 5.9n 0 5.92n {vdd} 6.015n {vdd}
+ 6.035n 0 6.6n 0 6.62n {vdd} 6.72n {vdd}
+ 6.74n 0 7.3n 0 7.32n {vdd} 7.425n {vdd}
+ 7.445n 0 8n 0 8.02n {vdd} 8.13n {vdd}
+ 8.15n 0 8.7n 0 8.72n {vdd} 8.835n {vdd}
+ 8.855n 0 9.4n 0 9.42n {vdd} 9.54n {vdd}
+ 9.56n 0 10.1n 0 10.12n {vdd} 10.245n {vdd}
+ 10.265n 0 10.8n 0 10.82n {vdd} 10.95n {vdd}
+ 10.97n 0 11.5n 0 11.52n {vdd} 11.66n {vdd}
+ 11.68n 0 12.2n 0 12.22n {vdd} 12.37n {vdd}
+ 12.39n 0 12.9n 0 12.92n {vdd} 13.08n {vdd}
+ 13.1n 0 13.6n 0 13.62n {vdd} 13.79n {vdd}
+ 13.81n 0 14.3n 0 14.32n {vdd} 14.5n {vdd}
+ 14.52n 0 15n 0 15.02n {vdd} 15.21n {vdd}
+ 15.23n 0 15.7n 0 15.72n {vdd} 15.92n {vdd}
+ 15.94n 0 16.4n 0 16.42n {vdd} 16.63n {vdd}
+ 16.65n 0 17.1n 0 17.12n {vdd} 17.34n {vdd}
+ 17.36n 0 17.8n 0 17.82n {vdd} 18.05n {vdd}
+ 18.07n 0 18.5n 0 18.52n {vdd} 18.76n {vdd}
+ 18.78n 0 19.2n 0 19.22n {vdd} 19.47n {vdd}
+ 19.49n 0 19.9n 0 19.92n {vdd} 20.18n {vdd}
+ 20.2n 0 20.6n 0 20.62n {vdd} 20.89n {vdd}
+ 20.91n 0 21.3n 0 21.32n {vdd} 21.6n {vdd}
+ 21.62n 0 22n 0 22.02n {vdd} 22.31n {vdd}
+ 22.33n 0 22.7n 0 22.72n {vdd} 23.02n {vdd}
+ 23.04n 0 23.4n 0 23.42n {vdd} 23.73n {vdd}
+ 23.75n 0 24.1n 0 24.12n {vdd} 24.44n {vdd}
+ 24.46n 0)

.control
set num_threads=1
tran 1p 24.8n
wrdata energy_wordline.txt v(wl15)
.endc
.end
