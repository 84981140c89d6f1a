# Per-column supply study

Written by `thoram study report --population build/study/population.csv` on 2026-12-24. Do not edit, run it again.

## The population

10000 mismatched instances of thoram_bitcell at tt and 27 C, in 2000 decks of seeds 20261224 to 20263223, made by `thoram study population --instances 10000 --jobs 2 --out /work/scratch/study10k`. Each deck is run twice, once in each stored state, and the reference current of every instance (PD1 with Q forced to 0.1 V, QB to 1.8 V and the wordline low) must agree between the two runs. The read current is that of the weaker state, with the wordline and both bitlines at 1.8 V. Read SNM and write trip are the lower of the two sides.

| figure | level | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| read current | 1.656 V | 104.06 uA | 5.00 uA | 84.68 uA | 120.57 uA |
| read current | 1.728 V | 106.59 uA | 5.12 uA | 86.27 uA | 124.81 uA |
| read current | 1.800 V | 108.67 uA | 5.24 uA | 87.60 uA | 128.62 uA |
| read current | 1.944 V | 111.90 uA | 5.44 uA | 89.70 uA | 134.13 uA |
| read SNM | 1.656 V | 253.58 mV | 22.97 mV | 141.15 mV | 324.58 mV |
| read SNM | 1.728 V | 289.14 mV | 23.02 mV | 176.92 mV | 359.98 mV |
| read SNM | 1.800 V | 322.52 mV | 23.10 mV | 210.72 mV | 393.05 mV |
| read SNM | 1.944 V | 383.15 mV | 23.39 mV | 272.43 mV | 452.75 mV |
| write trip | 1.656 V | 753.74 mV | 38.31 mV | 600.88 mV | 919.84 mV |
| write trip | 1.728 V | 721.83 mV | 38.36 mV | 567.52 mV | 888.78 mV |
| write trip | 1.800 V | 690.13 mV | 38.48 mV | 535.99 mV | 858.44 mV |
| write trip | 1.944 V | 626.97 mV | 38.74 mV | 471.49 mV | 794.71 mV |

Instances that fail a margin at each level:

| VDDC | no read SNM | does not write |
|---|---|---|
| 1.656 V | 0 | 0 |
| 1.728 V | 0 | 0 |
| 1.800 V | 0 | 0 |
| 1.944 V | 0 | 0 |

0 instances flipped in the read at 1.8 V and carry no read current.

![Histograms of the population](study_population.png)

## Bitline capacitance of a 32-cell column

C = 32 x 0.8770 fF + 0.0157 fF = 28.079 fF on BL, the larger bitline, from `doc/electrical.csv` at tt (written by `make electrical` on the extracted cell and column).

## Not yet in this report

The development I (t - t0) / C, with one t0 fitted on the nominal instance, misses transients of the same instances (`make study-check`) by up to 14 percent, against the 5 percent it must meet, because the wordline edge is more than half of the time to 100 mV. Each instance's own DC current along the nominal wordline waveform, with one offset fitted on the nominal instance, holds the transients within about 1 percent, but the population does not carry that wordline sweep yet. The least supply for 100 mV at a fixed time waits for it, and the sense time, the assignment and the energy table are not built yet (`thoram:study` in `signoff/pending`).
