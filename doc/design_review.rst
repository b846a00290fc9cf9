Design review
=============

The channel plan was reviewed before design by readers who had only the specification, the plan and the locked limits (R1 to R12), and again later from the plan and the specification alone (S1 to S3). Each finding below carries the failing case, its severity, the fix taken into the design and the bench or run that covers it. A finding whose cover is a part not yet built is marked as such and has its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The gain budget ignored the phase of the chain. At ff_hot the band-pass lags 37 degrees at 20 kHz and each further degree costs 0.12 dB, which took ff_hot to -3.7 dB. At tt the allowances gave -1.1 dB against the 1 dB row.
     - serious
     - Band-pass centred above the carrier at the fast corner's shift and with Q below 1, centre gain set for the nominal output at tt, phase budgeted.
     - ``channel`` (rows dc_output and dc_output_typical), all corners; fault ``bpf_half_r1``
   * - R2
     - The noise budget was computed with RF at 100 kOhm. At ss_cold RF is 83 kOhm, so 120 nV/rtHz of op-amp noise alone reached 1.5 pA/rtHz, and the band-pass had no allocation.
     - serious
     - TIA input pair large and in weak inversion (25 to 29 nV/rtHz at 20 kHz), band-pass R1 of 100 kOhm.
     - ``tia_noise`` (row input_noise), all corners
   * - R3
     - The ripple budget used the band-pass rejection at tt. At ss_cold the band-pass passes more of 100 kHz and the vmid filter is faster, so the allocations summed past 1 nA.
     - serious
     - Budget redone at ss_cold. The bench divides the ripple error by the gain it measures at the same corner (see S1).
     - ``ripple`` (row supply_ripple), all corners
   * - R4
     - The TIA stability rule scaled the op-amp GBW with 1/RC as if the photodiode scaled too. At ss_cold the feedback factor is 0.136 and a second pole at 4 MHz gives 51 to 53 degrees.
     - serious
     - TIA op-amp second pole above 17 MHz at every corner with 1 pF of wiring estimate on the input.
     - ``tia_loop`` (row tia_phase_margin), all corners, schematic until the core is drawn
   * - R5
     - A dead bias passed the start-up row, because the current stays within 2 % of its own final leakage value and a failed measure kept the previous value.
     - serious
     - The figure is taken against the current of an operating point steered onto the on state. A bias that never starts, or a failed measure, prints 1e6.
     - ``startup`` (row startup), all corners, with a run that starts from the zero-current state; fault ``startup_open``
   * - R6
     - A PMOS input pair cannot work at vmid at 1.62 V and -40 C.
     - serious
     - Every input pair is nfet_01v8_lvt, and PMOS devices in signal paths are pfet_01v8_lvt.
     - every bench at ss_cold
   * - R7
     - Full scale at the highest-gain crossing puts the output 0.12 V from vdd, beyond the planned linear range of the output stage.
     - serious
     - Output stage checked to 1.50 V at 1.62 V.
     - ``fullscale`` (row full_scale) in CI; the crossing run is not built yet
   * - R8
     - Ambient photocurrent saturates the TIA near 5 uA at 1.62 V, and a model-only reserve figure would pass while the transistors clip.
     - serious
     - 5 uA stated as the ambient limit. The TIA output reaches vmid + 0.62 V at ss_cold (``tia_dev``).
     - ambient bench and model are not built yet
   * - R9
     - A narrow RF spreads by -1.93 dB and +1.94 dB over the corners, leaving 0.06 dB of the 2 dB row.
     - minor
     - RF and the band-pass resistors are drawn 2.85 um wide.
     - ``tia_ac`` (row transimpedance), all corners
   * - R10
     - A 10 s offset sample cannot settle the 500 Hz low-pass, and a static-clock operating point misses the inverter offset and charge injection.
     - minor
     - Each offset sample runs 4 ms with the clock running and averages the last twenty periods.
     - ``offset`` (row output_offset, 30 samples at tt)
   * - R11
     - CF near 4 pF cannot be one MIM unit from the layout generator.
     - minor
     - CF is four parallel 22.2 um units.
     - LVS of tia_core, not built yet
   * - R12
     - The plan gave the poly temperature coefficient as +0.5 %/K instead of +0.05 %/K.
     - minor
     - Text corrected in the plan.
     - none needed
   * - S1
     - Ripple and offset were to be converted to input current with the nominal 1.273 mV/nA. At ff_hot the gain is lower, so a 1.2 mV ripple error would print 0.94 nA and pass while the true figure is 1.23 nA.
     - serious
     - ``ripple`` and ``offset`` measure the gain at their own corner and sample (100 nA run less the dark run) and divide by it.
     - ``ripple`` (row supply_ripple), ``offset`` (row output_offset)
   * - S2
     - The ADC samples vmid as well as out, but no bench loaded vmid. A 10 pF sampler kicks vmid once per period, and the photodiode turns that into an input current locked to the reference. The extra load also lowers the follower margin.
     - serious
     - 10 pF on vmid in every channel and loop bench. A switched 10 pF sampler run measures the error, and the allowed vmid load is stated in the README.
     - ``loops`` (row vmid_phase_margin), ``vmid_kick`` (project row vmid_adc_load, at most 1 nA)
   * - S3
     - At ff_hot the band-pass centre falls near 13 kHz and passes a 3.16 uA, 2 kHz interferer with a gain near 2.5, so its output clips and the 30 dB reserve is lost.
     - minor (stretch row)
     - Open. Confirmed on transistors (-2.12 % at ff_hot). Moving the centre up costs the binding DC output row at ss_cold (doc/notes/reserve-clipping.md).
     - ``reserve`` (project stretch row reserve_transistors); listed in ``signoff/pending``
