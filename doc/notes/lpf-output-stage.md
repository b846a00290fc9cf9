# Low-pass output stage

`opamp_lp` is a two-stage op-amp. The first stage is the 600/20 nfet_01v8_lvt pair with nmos cascodes on both drains and pfet_01v8_lvt mirror loads of 10/20, and its output o1 drives the gate of an nmos common source, xm7 (nfet_01v8, 3/2). Six pfet_01v8_lvt devices of 120/6 in weak inversion source a constant 26 uA into out, mirrored from xm10 and an nmos sink from the bias. The Miller capacitor goes from out to o1 through a 25 kohm zero resistor.

The output device is an nmos so that the Miller capacitor refers out to vss above the dominant pole, and a supply ripple stays off out (note Low-pass supply rejection at 100 kHz). o1 then rests at the gate voltage xm7 needs for 26 uA, about 0.95 V at every corner, while the diode node of the loads moves from 0.68 V at ss_cold to 1.31 V at ff_hot. The cascodes hold both pair drains at one voltage regardless, so the pair stays balanced and its systematic offset small. Their gate is a diode matched to them, 67 kohm above the tail, which sets the pair's drains 0.13 V above the tail at ss_cold and 0.25 V at ff_hot. xm7 is small so that its gate, and o1 with it, sits high enough for the cascode on the o1 side to stay saturated at ff_hot.

The pmos source sits at the top of the swing. In weak inversion its saturation voltage is about 4 kT/q, so it keeps its margin at out = 1.48 V on 1.62 V. The whole op-amp draws about 40 uA at tt.

## Headroom

`make headroom` (scripts/headroom.py) reads vds - vdsat of every transistor of the channel's schematic: the dark operating point at ss_cold, nominal and the least of five mismatch samples, and the least over the last reference period of the 500 nA run at tt_cold_lowv_maxgain, where out reached 0.735 V above vmid (1.48 V). Tails and mirrors need 100 mV at ss_cold and output devices 50 mV at full scale.

| device | role | ss_cold, nominal (mV) | ss_cold, least of 5 samples (mV) | full scale on the crossing (mV) |
|---|---|---|---|---|
| xmt | tail | 207 | 194 | 236 |
| xm5a, xm5b | cascode (judged as mirror) | 232, 519 | 173, 513 | 312, 418 |
| xm3, xm4 | mirror | 740, 451 | 739, 394 | 646, 538 |
| xmb1 to xmb5 | mirror | 495 to 791 | 445 to 765 | 492 to 828 |
| xm9, xm9c, xm10 | mirror | 285, 468, 659 | 261, 431, 655 | 320, 539, 567 |
| xm6a to xm6f | output, pmos | 796 | 778 | 65 |
| xm7 | output, nmos | 488 | 459 | 1264 |

Every device meets its need. The nmos output device keeps 459 mV or more with out at vmid, the lowest output the channel makes in the dark, and more at full scale. At the same crossing the fullscale bench reads full_scale -0.03 % and sampled_fullscale 0.06 nA (`signoff sim sweeps/crossings.toml fullscale`, extracted TIA core, schematic elsewhere). The input pair is not judged by the table. Its drains sit 132 mV above the tail at ss_cold, against a saturation voltage of 33 mV (scratch operating point of the low-pass alone).

## Earlier stage

The earlier `opamp_lp` drove an output pmos from o1 through a pmos copy of the loads, an nmos mirror and a pmos diode, which gave the output pmos a low saturation voltage (70 mV of margin at 1.48 V) but left its gate drive referred to vdd. With the Miller capacitor to o1, out followed vdd above the loop's crossover, 13.5 mV peak for 20 mV of supply ripple at 100 kHz.
