# Low-pass supply rejection at 100 kHz

With 20 mV of supply ripple at 100 kHz, the output of the earlier low-pass carried 13.5 mV peak against vmid at tt. Its output pmos took its gate drive from the first stage's vdd-referenced output o1, and the Miller capacitor tied out to o1 above the dominant pole, so out followed vdd there. The averaged error stayed near 0.4 nA, but an ADC sampling once a period saw about 10 nA (row sampled_ripple, at most 1 nA).

`opamp_lp` now drives out with an nmos common source (xm7) whose gate is o1. The Miller capacitor then ties out to a node that the output stage refers to vss, so out stays put while vdd moves. Both input-pair drains are held at one voltage by nmos cascodes, so that o1 can rest at the output gate's level without unbalancing the pair. The pmos current source on out is long and its mirror cascoded, and the nmos bias gates sit behind an RC filter, because each of these let a ripple current reach out.

## Before and after

The scratch figure is the 100 kHz component of out - vmid for 20 mV peak on vdd, from an .ac run of the low-pass alone behind the real bias block, its input tied to vmid through 1 kOhm, 10 pF on out and the wire estimates of the benches (schematic).

| figure | run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 100 kHz on out - vmid, before | scratch .ac | 13.5 mV | 13.6 mV | 13.4 mV |
| 100 kHz on out - vmid, now | scratch .ac | 0.25 mV | 0.31 mV | 0.26 mV |
| sampled_ripple, before | `ripple` | 10.55 nA | 14.20 nA | 12.39 nA |
| sampled_ripple, now | `ripple` | 0.58 nA | 0.82 nA | 0.72 nA |
| supply_ripple, before | `ripple` | 0.37 nA | 0.49 nA | 0.47 nA |
| supply_ripple, now | `ripple` | 0.39 nA | 0.52 nA | 0.49 nA |

The bench figures are from `signoff sim signoff/fourel.toml ripple` at each corner (extracted TIA core, schematic elsewhere). The sampled figure is the averaged error plus the ripple left at the worst instant, so most of it is the front end's averaged error. That error rose by 0.02 nA to 0.03 nA with the new low-pass.

At the crossing ss_hot_lowv_hipass, which CI does not run, sampled_ripple reads 0.85 nA and supply_ripple 0.55 nA (`signoff sim sweeps/crossings.toml ripple`, same netlists).

What is left at 100 kHz comes mostly from vmid itself, which carries about 1.1 % of the supply ripple. out can follow vmid only as far as the loop gain at 100 kHz allows, and the loop crosses at 129 kHz to 143 kHz. With vmid and the bias current from ideal sources the scratch figure falls to 0.11 mV, 0.12 mV and 0.11 mV, and with only vmid ideal it reads 0.17 mV, 0.28 mV and 0.13 mV.

## Attempts

Each row is the scratch .ac figure above at tt, ss_cold and ff_hot, with other figures of the same scratch deck where they decided the attempt.

| attempt | change | 100 kHz on out - vmid | cause of the miss |
|---|---|---|---|
| 1 | cascode (Ahuja) compensation: nmos cascodes on the pair, the Miller capacitor from out to the o1-side cascode source, output stage unchanged | 0.26, 0.29, 0.36 mV with 12.8 pF | past its first crossing the loop gain rose again to a peak of 12 dB to 24 dB between 0.5 MHz and 1 MHz, with no margin; the cascode carries the pair's current, so the capacitor's path turns resistive near the op-amp's own bandwidth, and 20 pF more on o1 left the margin at -80 degrees |
| 2 | symmetrical first stage (pmos copies of both loads, an nmos mirror) into an nmos common source | 0.50, 0.54, 0.51 mV | output noise in 0.1 to 10 Hz rose from 2.37, 2.12, 2.82 uV to 5.96, 5.98, 6.30 uV, from the flicker of the nmos mirror (3.8 uV rms of output noise from each 10/20 device at tt) |
| 3 | mirror-loaded pair straight into an nmos common source | 0.63, 0.64, 0.73 mV | o1 rests at the output gate's level and the diode node at the loads' gate level, so the pair's drains differ by up to 0.6 V; output offset -4.6, +2.0, -11.5 mV, and the bias core's noise reached the output through the unbalance (3.37, 3.17, 4.39 uV) |
| 4 | nmos cascodes on both pair drains, cascode gate above the tail | 1.10, 1.20, 1.12 mV | offset and noise back to the earlier figures, but the bias core's sink current follows the ripple, and through the mirror of the output current source it reached out |
| 5 | as 4 with 1 Mohm and 10 pF ahead of the nmos bias gates | 0.40, 0.39, 0.43 mV | the output pmos source's own output conductance, and its nmos mirror's, passed the ripple as a current into out |
| 6 | as 5 with the output source 120/6 instead of 40/2 and its mirror cascoded | 0.27, 0.26, 0.29 mV | met, but vmid_adc_load rose to 1.06 nA at ff_hot (note Low-pass op-amp load on vmid during the ADC kick) |
| 7 | as 6 with a stiffer cascode gate, 10 kohm ahead of the inp gate and a 25 kohm zero | 0.25, 0.31, 0.26 mV | met; the present design |

In attempt 3 the output device was 8/2. A smaller device raises o1 and lowers the offset at ff_hot, but its lower transconductance gave up supply rejection and margin (4/2 read 1.06 mV and 56 degrees at tt against 0.63 mV and 62 degrees for 8/2).
