* thoram_column16 write and read pattern
* written by `python3 -m thoram.column` from the schedule in thoram/column.py; do not edit
Xcol bl blb vddc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 thoram_column16

Vvdd vdd 0 {vdd}
Vvddc vddc 0 {vddc}

* periphery at the WL0 end of the column
* precharge and equaliser, active low
XPBL bl precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPBLB blb precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPEQ bl precharge_n blb vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15

* write drivers, about five pass gates wide
XWBL bl write_zero 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XWBLB blb write_one 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15

* StrongARM sense amplifier, bitlines on the input gates only, sense_p high for a 1
XSTAIL sense_tail sense_enable 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSINL sense_left bl sense_tail 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSINR sense_right blb sense_tail 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNL sense_n sense_p sense_left 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNR sense_p sense_n sense_right 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSPL sense_n sense_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSPR sense_p sense_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSRN sense_n sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRP sense_p sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRL sense_left sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRR sense_right sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* stimulus, 68 cycles of 4.5n
Vprecharge_n precharge_n 0 PWL(
+ 0n 0 1n 0 1.1n {vdd} 4.2n {vdd}
+ 4.3n 0 5.5n 0 5.6n {vdd} 8.7n {vdd}
+ 8.8n 0 10n 0 10.1n {vdd} 13.2n {vdd}
+ 13.3n 0 14.5n 0 14.6n {vdd} 17.7n {vdd}
+ 17.8n 0 19n 0 19.1n {vdd} 22.2n {vdd}
+ 22.3n 0 23.5n 0 23.6n {vdd} 26.7n {vdd}
+ 26.8n 0 28n 0 28.1n {vdd} 31.2n {vdd}
+ 31.3n 0 32.5n 0 32.6n {vdd} 35.7n {vdd}
+ 35.8n 0 37n 0 37.1n {vdd} 40.2n {vdd}
+ 40.3n 0 41.5n 0 41.6n {vdd} 44.7n {vdd}
+ 44.8n 0 46n 0 46.1n {vdd} 49.2n {vdd}
+ 49.3n 0 50.5n 0 50.6n {vdd} 53.7n {vdd}
+ 53.8n 0 55n 0 55.1n {vdd} 58.2n {vdd}
+ 58.3n 0 59.5n 0 59.6n {vdd} 62.7n {vdd}
+ 62.8n 0 64n 0 64.1n {vdd} 67.2n {vdd}
+ 67.3n 0 68.5n 0 68.6n {vdd} 71.7n {vdd}
+ 71.8n 0 73n 0 73.1n {vdd} 76.2n {vdd}
+ 76.3n 0 77.5n 0 77.6n {vdd} 80.7n {vdd}
+ 80.8n 0 82n 0 82.1n {vdd} 85.2n {vdd}
+ 85.3n 0 86.5n 0 86.6n {vdd} 89.7n {vdd}
+ 89.8n 0 91n 0 91.1n {vdd} 94.2n {vdd}
+ 94.3n 0 95.5n 0 95.6n {vdd} 98.7n {vdd}
+ 98.8n 0 100n 0 100.1n {vdd} 103.2n {vdd}
+ 103.3n 0 104.5n 0 104.6n {vdd} 107.7n {vdd}
+ 107.8n 0 109n 0 109.1n {vdd} 112.2n {vdd}
+ 112.3n 0 113.5n 0 113.6n {vdd} 116.7n {vdd}
+ 116.8n 0 118n 0 118.1n {vdd} 121.2n {vdd}
+ 121.3n 0 122.5n 0 122.6n {vdd} 125.7n {vdd}
+ 125.8n 0 127n 0 127.1n {vdd} 130.2n {vdd}
+ 130.3n 0 131.5n 0 131.6n {vdd} 134.7n {vdd}
+ 134.8n 0 136n 0 136.1n {vdd} 139.2n {vdd}
+ 139.3n 0 140.5n 0 140.6n {vdd} 143.7n {vdd}
+ 143.8n 0 145n 0 145.1n {vdd} 148.2n {vdd}
+ 148.3n 0 149.5n 0 149.6n {vdd} 152.7n {vdd}
+ 152.8n 0 154n 0 154.1n {vdd} 157.2n {vdd}
+ 157.3n 0 158.5n 0 158.6n {vdd} 161.7n {vdd}
+ 161.8n 0 163n 0 163.1n {vdd} 166.2n {vdd}
+ 166.3n 0 167.5n 0 167.6n {vdd} 170.7n {vdd}
+ 170.8n 0 172n 0 172.1n {vdd} 175.2n {vdd}
+ 175.3n 0 176.5n 0 176.6n {vdd} 179.7n {vdd}
+ 179.8n 0 181n 0 181.1n {vdd} 184.2n {vdd}
+ 184.3n 0 185.5n 0 185.6n {vdd} 188.7n {vdd}
+ 188.8n 0 190n 0 190.1n {vdd} 193.2n {vdd}
+ 193.3n 0 194.5n 0 194.6n {vdd} 197.7n {vdd}
+ 197.8n 0 199n 0 199.1n {vdd} 202.2n {vdd}
+ 202.3n 0 203.5n 0 203.6n {vdd} 206.7n {vdd}
+ 206.8n 0 208n 0 208.1n {vdd} 211.2n {vdd}
+ 211.3n 0 212.5n 0 212.6n {vdd} 215.7n {vdd}
+ 215.8n 0 217n 0 217.1n {vdd} 220.2n {vdd}
+ 220.3n 0 221.5n 0 221.6n {vdd} 224.7n {vdd}
+ 224.8n 0 226n 0 226.1n {vdd} 229.2n {vdd}
+ 229.3n 0 230.5n 0 230.6n {vdd} 233.7n {vdd}
+ 233.8n 0 235n 0 235.1n {vdd} 238.2n {vdd}
+ 238.3n 0 239.5n 0 239.6n {vdd} 242.7n {vdd}
+ 242.8n 0 244n 0 244.1n {vdd} 247.2n {vdd}
+ 247.3n 0 248.5n 0 248.6n {vdd} 251.7n {vdd}
+ 251.8n 0 253n 0 253.1n {vdd} 256.2n {vdd}
+ 256.3n 0 257.5n 0 257.6n {vdd} 260.7n {vdd}
+ 260.8n 0 262n 0 262.1n {vdd} 265.2n {vdd}
+ 265.3n 0 266.5n 0 266.6n {vdd} 269.7n {vdd}
+ 269.8n 0 271n 0 271.1n {vdd} 274.2n {vdd}
+ 274.3n 0 275.5n 0 275.6n {vdd} 278.7n {vdd}
+ 278.8n 0 280n 0 280.1n {vdd} 283.2n {vdd}
+ 283.3n 0 284.5n 0 284.6n {vdd} 287.7n {vdd}
+ 287.8n 0 289n 0 289.1n {vdd} 292.2n {vdd}
+ 292.3n 0 293.5n 0 293.6n {vdd} 296.7n {vdd}
+ 296.8n 0 298n 0 298.1n {vdd} 301.2n {vdd}
+ 301.3n 0 302.5n 0 302.6n {vdd} 305.7n {vdd}
+ 305.8n 0)
Vwrite_zero write_zero 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 3n {vdd}
+ 3.1n 0 5.6n 0 5.7n {vdd} 7.5n {vdd}
+ 7.6n 0 10.1n 0 10.2n {vdd} 12n {vdd}
+ 12.1n 0 14.6n 0 14.7n {vdd} 16.5n {vdd}
+ 16.6n 0 19.1n 0 19.2n {vdd} 21n {vdd}
+ 21.1n 0 23.6n 0 23.7n {vdd} 25.5n {vdd}
+ 25.6n 0 28.1n 0 28.2n {vdd} 30n {vdd}
+ 30.1n 0 32.6n 0 32.7n {vdd} 34.5n {vdd}
+ 34.6n 0 37.1n 0 37.2n {vdd} 39n {vdd}
+ 39.1n 0 41.6n 0 41.7n {vdd} 43.5n {vdd}
+ 43.6n 0 46.1n 0 46.2n {vdd} 48n {vdd}
+ 48.1n 0 50.6n 0 50.7n {vdd} 52.5n {vdd}
+ 52.6n 0 55.1n 0 55.2n {vdd} 57n {vdd}
+ 57.1n 0 59.6n 0 59.7n {vdd} 61.5n {vdd}
+ 61.6n 0 64.1n 0 64.2n {vdd} 66n {vdd}
+ 66.1n 0 68.6n 0 68.7n {vdd} 70.5n {vdd}
+ 70.6n 0 298.1n 0 298.2n {vdd} 300n {vdd}
+ 300.1n 0)
Vwrite_one write_one 0 PWL(
+ 0n 0 145.1n 0 145.2n {vdd} 147n {vdd}
+ 147.1n 0 154.1n 0 154.2n {vdd} 156n {vdd}
+ 156.1n 0 158.6n 0 158.7n {vdd} 160.5n {vdd}
+ 160.6n 0 163.1n 0 163.2n {vdd} 165n {vdd}
+ 165.1n 0 167.6n 0 167.7n {vdd} 169.5n {vdd}
+ 169.6n 0 172.1n 0 172.2n {vdd} 174n {vdd}
+ 174.1n 0 176.6n 0 176.7n {vdd} 178.5n {vdd}
+ 178.6n 0 181.1n 0 181.2n {vdd} 183n {vdd}
+ 183.1n 0 185.6n 0 185.7n {vdd} 187.5n {vdd}
+ 187.6n 0 190.1n 0 190.2n {vdd} 192n {vdd}
+ 192.1n 0 194.6n 0 194.7n {vdd} 196.5n {vdd}
+ 196.6n 0 199.1n 0 199.2n {vdd} 201n {vdd}
+ 201.1n 0 203.6n 0 203.7n {vdd} 205.5n {vdd}
+ 205.6n 0 208.1n 0 208.2n {vdd} 210n {vdd}
+ 210.1n 0 212.6n 0 212.7n {vdd} 214.5n {vdd}
+ 214.6n 0 217.1n 0 217.2n {vdd} 219n {vdd}
+ 219.1n 0 221.6n 0 221.7n {vdd} 223.5n {vdd}
+ 223.6n 0)
Vsense_enable sense_enable 0 PWL(
+ 0n 0 75.5n 0 75.6n {vdd} 76.1n {vdd}
+ 76.2n 0 80n 0 80.1n {vdd} 80.6n {vdd}
+ 80.7n 0 84.5n 0 84.6n {vdd} 85.1n {vdd}
+ 85.2n 0 89n 0 89.1n {vdd} 89.6n {vdd}
+ 89.7n 0 93.5n 0 93.6n {vdd} 94.1n {vdd}
+ 94.2n 0 98n 0 98.1n {vdd} 98.6n {vdd}
+ 98.7n 0 102.5n 0 102.6n {vdd} 103.1n {vdd}
+ 103.2n 0 107n 0 107.1n {vdd} 107.6n {vdd}
+ 107.7n 0 111.5n 0 111.6n {vdd} 112.1n {vdd}
+ 112.2n 0 116n 0 116.1n {vdd} 116.6n {vdd}
+ 116.7n 0 120.5n 0 120.6n {vdd} 121.1n {vdd}
+ 121.2n 0 125n 0 125.1n {vdd} 125.6n {vdd}
+ 125.7n 0 129.5n 0 129.6n {vdd} 130.1n {vdd}
+ 130.2n 0 134n 0 134.1n {vdd} 134.6n {vdd}
+ 134.7n 0 138.5n 0 138.6n {vdd} 139.1n {vdd}
+ 139.2n 0 143n 0 143.1n {vdd} 143.6n {vdd}
+ 143.7n 0 152n 0 152.1n {vdd} 152.6n {vdd}
+ 152.7n 0 228.5n 0 228.6n {vdd} 229.1n {vdd}
+ 229.2n 0 233n 0 233.1n {vdd} 233.6n {vdd}
+ 233.7n 0 237.5n 0 237.6n {vdd} 238.1n {vdd}
+ 238.2n 0 242n 0 242.1n {vdd} 242.6n {vdd}
+ 242.7n 0 246.5n 0 246.6n {vdd} 247.1n {vdd}
+ 247.2n 0 251n 0 251.1n {vdd} 251.6n {vdd}
+ 251.7n 0 255.5n 0 255.6n {vdd} 256.1n {vdd}
+ 256.2n 0 260n 0 260.1n {vdd} 260.6n {vdd}
+ 260.7n 0 264.5n 0 264.6n {vdd} 265.1n {vdd}
+ 265.2n 0 269n 0 269.1n {vdd} 269.6n {vdd}
+ 269.7n 0 273.5n 0 273.6n {vdd} 274.1n {vdd}
+ 274.2n 0 278n 0 278.1n {vdd} 278.6n {vdd}
+ 278.7n 0 282.5n 0 282.6n {vdd} 283.1n {vdd}
+ 283.2n 0 287n 0 287.1n {vdd} 287.6n {vdd}
+ 287.7n 0 291.5n 0 291.6n {vdd} 292.1n {vdd}
+ 292.2n 0 296n 0 296.1n {vdd} 296.6n {vdd}
+ 296.7n 0 305n 0 305.1n {vdd} 305.6n {vdd}
+ 305.7n 0)
Vwl0 wl0 0 PWL(
+ 0n 0 1.3n 0 1.4n {vdd} 2.8n {vdd}
+ 2.9n 0 73.3n 0 73.4n {vdd} 75.5n {vdd}
+ 75.6n 0 154.3n 0 154.4n {vdd} 155.8n {vdd}
+ 155.9n 0 226.3n 0 226.4n {vdd} 228.5n {vdd}
+ 228.6n 0)
Vwl1 wl1 0 PWL(
+ 0n 0 5.8n 0 5.9n {vdd} 7.3n {vdd}
+ 7.4n 0 77.8n 0 77.9n {vdd} 80n {vdd}
+ 80.1n 0 158.8n 0 158.9n {vdd} 160.3n {vdd}
+ 160.4n 0 230.8n 0 230.9n {vdd} 233n {vdd}
+ 233.1n 0)
Vwl2 wl2 0 PWL(
+ 0n 0 10.3n 0 10.4n {vdd} 11.8n {vdd}
+ 11.9n 0 82.3n 0 82.4n {vdd} 84.5n {vdd}
+ 84.6n 0 163.3n 0 163.4n {vdd} 164.8n {vdd}
+ 164.9n 0 235.3n 0 235.4n {vdd} 237.5n {vdd}
+ 237.6n 0)
Vwl3 wl3 0 PWL(
+ 0n 0 14.8n 0 14.9n {vdd} 16.3n {vdd}
+ 16.4n 0 86.8n 0 86.9n {vdd} 89n {vdd}
+ 89.1n 0 167.8n 0 167.9n {vdd} 169.3n {vdd}
+ 169.4n 0 239.8n 0 239.9n {vdd} 242n {vdd}
+ 242.1n 0)
Vwl4 wl4 0 PWL(
+ 0n 0 19.3n 0 19.4n {vdd} 20.8n {vdd}
+ 20.9n 0 91.3n 0 91.4n {vdd} 93.5n {vdd}
+ 93.6n 0 172.3n 0 172.4n {vdd} 173.8n {vdd}
+ 173.9n 0 244.3n 0 244.4n {vdd} 246.5n {vdd}
+ 246.6n 0)
Vwl5 wl5 0 PWL(
+ 0n 0 23.8n 0 23.9n {vdd} 25.3n {vdd}
+ 25.4n 0 95.8n 0 95.9n {vdd} 98n {vdd}
+ 98.1n 0 176.8n 0 176.9n {vdd} 178.3n {vdd}
+ 178.4n 0 248.8n 0 248.9n {vdd} 251n {vdd}
+ 251.1n 0)
Vwl6 wl6 0 PWL(
+ 0n 0 28.3n 0 28.4n {vdd} 29.8n {vdd}
+ 29.9n 0 100.3n 0 100.4n {vdd} 102.5n {vdd}
+ 102.6n 0 181.3n 0 181.4n {vdd} 182.8n {vdd}
+ 182.9n 0 253.3n 0 253.4n {vdd} 255.5n {vdd}
+ 255.6n 0)
Vwl7 wl7 0 PWL(
+ 0n 0 32.8n 0 32.9n {vdd} 34.3n {vdd}
+ 34.4n 0 104.8n 0 104.9n {vdd} 107n {vdd}
+ 107.1n 0 185.8n 0 185.9n {vdd} 187.3n {vdd}
+ 187.4n 0 257.8n 0 257.9n {vdd} 260n {vdd}
+ 260.1n 0)
Vwl8 wl8 0 PWL(
+ 0n 0 37.3n 0 37.4n {vdd} 38.8n {vdd}
+ 38.9n 0 109.3n 0 109.4n {vdd} 111.5n {vdd}
+ 111.6n 0 190.3n 0 190.4n {vdd} 191.8n {vdd}
+ 191.9n 0 262.3n 0 262.4n {vdd} 264.5n {vdd}
+ 264.6n 0)
Vwl9 wl9 0 PWL(
+ 0n 0 41.8n 0 41.9n {vdd} 43.3n {vdd}
+ 43.4n 0 113.8n 0 113.9n {vdd} 116n {vdd}
+ 116.1n 0 194.8n 0 194.9n {vdd} 196.3n {vdd}
+ 196.4n 0 266.8n 0 266.9n {vdd} 269n {vdd}
+ 269.1n 0)
Vwl10 wl10 0 PWL(
+ 0n 0 46.3n 0 46.4n {vdd} 47.8n {vdd}
+ 47.9n 0 118.3n 0 118.4n {vdd} 120.5n {vdd}
+ 120.6n 0 199.3n 0 199.4n {vdd} 200.8n {vdd}
+ 200.9n 0 271.3n 0 271.4n {vdd} 273.5n {vdd}
+ 273.6n 0)
Vwl11 wl11 0 PWL(
+ 0n 0 50.8n 0 50.9n {vdd} 52.3n {vdd}
+ 52.4n 0 122.8n 0 122.9n {vdd} 125n {vdd}
+ 125.1n 0 203.8n 0 203.9n {vdd} 205.3n {vdd}
+ 205.4n 0 275.8n 0 275.9n {vdd} 278n {vdd}
+ 278.1n 0)
Vwl12 wl12 0 PWL(
+ 0n 0 55.3n 0 55.4n {vdd} 56.8n {vdd}
+ 56.9n 0 127.3n 0 127.4n {vdd} 129.5n {vdd}
+ 129.6n 0 208.3n 0 208.4n {vdd} 209.8n {vdd}
+ 209.9n 0 280.3n 0 280.4n {vdd} 282.5n {vdd}
+ 282.6n 0)
Vwl13 wl13 0 PWL(
+ 0n 0 59.8n 0 59.9n {vdd} 61.3n {vdd}
+ 61.4n 0 131.8n 0 131.9n {vdd} 134n {vdd}
+ 134.1n 0 212.8n 0 212.9n {vdd} 214.3n {vdd}
+ 214.4n 0 284.8n 0 284.9n {vdd} 287n {vdd}
+ 287.1n 0)
Vwl14 wl14 0 PWL(
+ 0n 0 64.3n 0 64.4n {vdd} 65.8n {vdd}
+ 65.9n 0 136.3n 0 136.4n {vdd} 138.5n {vdd}
+ 138.6n 0 217.3n 0 217.4n {vdd} 218.8n {vdd}
+ 218.9n 0 289.3n 0 289.4n {vdd} 291.5n {vdd}
+ 291.6n 0)
Vwl15 wl15 0 PWL(
+ 0n 0 68.8n 0 68.9n {vdd} 70.3n {vdd}
+ 70.4n 0 140.8n 0 140.9n {vdd} 143n {vdd}
+ 143.1n 0 145.3n 0 145.4n {vdd} 146.8n {vdd}
+ 146.9n 0 149.8n 0 149.9n {vdd} 152n {vdd}
+ 152.1n 0 221.8n 0 221.9n {vdd} 223.3n {vdd}
+ 223.4n 0 293.8n 0 293.9n {vdd} 296n {vdd}
+ 296.1n 0 298.3n 0 298.4n {vdd} 299.8n {vdd}
+ 299.9n 0 302.8n 0 302.9n {vdd} 305n {vdd}
+ 305.1n 0)

.control
set num_threads=1
tran 20p 307n
wrdata column.txt v(bl) v(blb) v(sense_p) v(sense_n) v(wl15) v(vdd)
.endc
.end
