# Low-pass op-amp load on vmid during the ADC kick

With the cascoded op-amp of the supply rejection note (attempt 6 there), vmid_adc_load read 0.71 nA, 0.66 nA and 1.06 nA at tt, ss_cold and ff_hot (`signoff sim signoff/fourel.toml vmid_kick`, extracted TIA core, schematic elsewhere), against 0.50, 0.58 and 0.85 nA before and a limit of 1 nA. The worst case at ff_hot was 10 pF on vmid with the share starting at 23.75 us.

The low-pass alone does not make this error. Behind the real bias block with the ADC sampler on vmid and its input tied to vmid, its output moved by 0.02 mV for both the earlier cells and the new ones (scratch transient at ff_hot, schematic). The error is the front end's reaction to the dip of vmid, and the low-pass changes that dip through the load its op-amp puts on vmid. The pair's gate charge follows the fast edges of the dip, and the first stage recovers slowly from the overdrive.

## Runs

The vmid_kick netlist at ff_hot was cut to the one instant and the 10 pF load, and read settled as the bench does (schematic except the extracted TIA core).

| low-pass cells | error |
|---|---|
| earlier cells | 0.81 nA |
| attempt 6 | 1.06 nA |
| earlier cells, low-pass fed from an ideal copy of vmid | 0.78 nA |
| attempt 6, low-pass fed from an ideal copy of vmid | 0.84 nA |
| attempt 6 with c1 as MIM to vmid | 0.96 nA |
| attempt 6 with an ideal cascode gate source 0.62 V above the tail | 0.95 nA |
| attempt 6 without the pair's cascodes | 0.80 nA (output offset -6.7 mV at ff_hot, so not usable) |
| attempt 6 with a cascode gate at 2.5 uA and 67 kohm | 1.06 nA |
| as above, 5 kohm ahead of the inp gate | 0.90 nA |
| as above, 10 kohm ahead of the inp gate | 0.80 nA |
| as above, 20 kohm ahead of the inp gate | 0.78 nA |

The last three rows had a zero resistor of 25 kohm, 20 kohm and 20 kohm. The resistor ahead of the inp gate keeps the pair's charge from being drawn out of vmid at the edges. It also delays vmid at the pair, which costs supply rejection because out must follow vmid at 100 kHz: the scratch .ac figure of the supply rejection note read 0.19, 0.24 and 0.21 mV at tt, ss_cold and ff_hot with 5 kohm, and 0.40, 0.47 and 0.42 mV with 20 kohm. The cell uses 10 kohm, and the zero resistor went from 20 kohm to 25 kohm to win back the margin the resistor took (the loop note has the figures).

## Result

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| vmid_adc_load | 0.51 nA | 0.63 nA | 0.81 nA |
| vmid_adc_load, before this change | 0.50 nA | 0.58 nA | 0.85 nA |

Both lines are `signoff sim signoff/fourel.toml vmid_kick` at each corner (extracted TIA core, schematic elsewhere), the second from the README's sign-off table.
