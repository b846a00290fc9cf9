# Output headroom at full scale on 1.62 V

At 500 nA peak on the highest-gain crossing (tt, res high, cap low, 1.62 V, -40 C) the output reached 1.536 V with vmid at vdd/2, 84 mV from the rail, and the low-pass output device was 0.10 to 0.14 V into triode. The band-pass output device had no saturation margin at the peak of vb. A pmos at -40 C needs well over 34 mV of drain-source voltage to stay saturated, so no sizing of the low-pass output stage could give it 50 mV of margin with vmid at mid-rail.

The divider now sets vmid at 0.46 of the supply (0.745 V at 1.62 V). The band-pass still swings 0.16 V to 1.33 V there. The shared op-amp's loads went from 4/1 to 16/2 and its output device from 16/1 to 32/1, which lowers the output device's saturation voltage at the band-pass current from 0.26 V to 0.19 V. The systematic offset that the wider output device leaves in the band-pass is removed by the demodulator, and the mid-rail follower's only shifts vmid.

On a scratch run of the channel at 500 nA on that crossing, the band-pass output devices keep 128 mV (pmos) and 89 mV (nmos) of saturation margin and the inverter's 160 mV and 102 mV. The low-pass output pmos keeps only 9 mV at 1.479 V, so the low-pass op-amp needs an output stage of its own.

The present output stage of `opamp_lp` keeps 65 mV at that point (note Low-pass output stage).
