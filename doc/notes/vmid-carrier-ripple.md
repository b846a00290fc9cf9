# Supply ripple at the carrier through vmid

A 20 mV supply ripple at 20 kHz, locked to the reference, reached the input through vmid. The divider filter had a single pole near 650 Hz at ss_cold, so vmid carried 282 uV of the ripple, and the photodiode's 20 pF turned that into input current. The `ripple_carrier` bench read 0.78 nA at ss_cold against the 1 nA row (schematic). In a scratch AC run of the channel at ss_cold with the bias block on a supply of its own, the bias path alone gave 0.71 nA.

The divider now feeds a two-pole filter (3 MOhm of divider into 66 pF, then 12 MOhm into 15 pF), which cuts 20 kHz at vmidr by 52 dB at ss_cold. What is left on vmid is mostly the buffer's own supply rejection, 37 uV at ss_cold on the same split run, and the bias path gives 0.09 nA. The `ripple_carrier` bench reads 0.45, 0.40 and 0.64 nA at tt, ss_cold and ff_hot. The single-pole filter gave 0.78 nA at ss_cold and 0.56 nA at ff_hot on the same bench. At ff_hot its vmid ripple partly cancelled the TIA's own supply term, so that corner rises a little now that vmid is quiet.

The rest comes from the supply rejection of the TIA core and of the band-pass op-amp. On the split run at ss_cold the TIA supply alone gives 0.66 nA (54 uV at the TIA output against vmid) and the band-pass supply 0.30 nA in nearly opposite phase, and at ff_hot 0.71 nA and 0.31 nA. Neither path runs through vmid.
