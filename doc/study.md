# Per-column supply study

Written by `thoram study report --population tests/cases/study/ci_population.csv` on 2026-12-24. Do not edit, run it again.

## The population

500 mismatched instances of thoram_bitcell at tt and 27 C, in 100 decks of seeds 20261224 to 20261323, made by `thoram study population --instances 500 --seed 20261224 --jobs 2 --out build/study-ci`. Each deck is run twice, once in each stored state, and the reference current of every instance (PD1 with Q forced to 0.1 V, QB to 1.8 V and the wordline low) must agree between the two runs. The read current is that of the weaker state, with the wordline and both bitlines at 1.8 V. Read SNM and write trip are the lower of the two sides.

| figure | level | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| read current | 1.656 V | 104.33 uA | 5.14 uA | 87.23 uA | 120.32 uA |
| read current | 1.728 V | 106.88 uA | 5.28 uA | 89.15 uA | 123.54 uA |
| read current | 1.800 V | 108.98 uA | 5.41 uA | 90.76 uA | 126.18 uA |
| read current | 1.944 V | 112.23 uA | 5.62 uA | 93.20 uA | 130.25 uA |
| read SNM | 1.656 V | 253.75 mV | 22.73 mV | 185.83 mV | 305.78 mV |
| read SNM | 1.728 V | 289.32 mV | 22.70 mV | 222.16 mV | 339.99 mV |
| read SNM | 1.800 V | 322.73 mV | 22.71 mV | 256.41 mV | 374.03 mV |
| read SNM | 1.944 V | 383.40 mV | 22.87 mV | 318.72 mV | 435.90 mV |
| write trip | 1.656 V | 756.08 mV | 39.78 mV | 634.95 mV | 878.89 mV |
| write trip | 1.728 V | 724.18 mV | 39.81 mV | 601.21 mV | 848.40 mV |
| write trip | 1.800 V | 692.49 mV | 39.88 mV | 568.66 mV | 816.46 mV |
| write trip | 1.944 V | 629.36 mV | 40.12 mV | 503.32 mV | 754.49 mV |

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
