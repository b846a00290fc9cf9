Design review
=============

The channel plan was reviewed before design by readers who had only the specification, the plan and the locked limits (R1 to R12), and again later from the plan and the specification alone (S1 to S3). The first channel in transistors was then reviewed from its netlists, operating points, waveforms, benches and faults (D1 to D9 for circuits and corners, E1 to E8 for bench measurements), and the revised plan was read once more (V1 to V5). Each finding below carries the failing case, its severity, the fix taken into the design and the bench or run that covers it. A finding whose cover is a part not yet built is marked as such and has its row in ``signoff/pending``.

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
     - TIA input pair large and in weak inversion, loads 8/4 (op-amp 15.7 to 23.3 nV/rtHz at 20 kHz, ``tia_dev`` on the schematic), band-pass R1 of 100 kOhm.
     - ``tia_noise`` (row input_noise), all corners
   * - R3
     - The ripple budget used the band-pass rejection at tt. At ss_cold the band-pass passes more of 100 kHz and the vmid filter is faster, so the allocations summed past 1 nA.
     - serious
     - Budget redone at ss_cold. The bench divides the ripple error by the gain it measures at the same corner (see S1).
     - ``ripple`` (row supply_ripple), all corners
   * - R4
     - The TIA stability rule scaled the op-amp GBW with 1/RC as if the photodiode scaled too. At ss_cold the feedback factor is 0.136 and a second pole at 4 MHz gives 51 to 53 degrees.
     - serious
     - TIA op-amp second pole at 18.7 MHz at ss_cold and 13.3 MHz at ff_hot on the extracted core, with 1 pF of wiring estimate on the input.
     - ``tia_loop`` (row tia_phase_margin), all corners, extracted core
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
     - ``fullscale`` (row full_scale) in CI and at the crossings (``make crossings``)
   * - R8
     - Ambient photocurrent saturates the TIA near 5 uA at 1.62 V, and a model-only reserve figure would pass while the transistors clip.
     - serious
     - 5 uA stated as the ambient limit, with its own bench.
     - ``ambient`` at the three corners and the crossings (``make ambient``); the model's reserve takes each stage's transfer curve from a ramp of that stage at the corner, so it clips where the transistors do (``model``, 1.17 % at ff_hot against -1.03 % from ``reserve``, ``make check``)
   * - R9
     - A narrow RF spreads by -1.93 dB and +1.94 dB over the corners, leaving 0.06 dB of the 2 dB row.
     - minor
     - RF and the band-pass resistors are drawn 2.85 um wide.
     - ``tia_ac`` (row transimpedance), all corners
   * - R10
     - A 10 s offset sample cannot settle the 500 Hz low-pass, and a static-clock operating point misses the inverter offset and charge injection.
     - minor
     - Each offset sample runs its dark case for 0.3 ms with the clock and chopper running and reads the settled output from the low-pass input and summing node averaged over whole periods, and checks that read against one 4 ms lit run of its own (E2).
     - ``offset`` (row output_offset, 30 samples at tt)
   * - R11
     - CF near 4 pF cannot be one MIM unit from the layout generator.
     - minor
     - CF is four parallel 22.2 um units.
     - LVS of tia_core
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
     - Open. Confirmed on transistors (-2.12 % at ff_hot) and on the model (1.17 % at ff_hot, ``make check``). Moving the centre up costs the binding DC output row at ss_cold (doc/notes/reserve-clipping.md).
     - ``reserve`` (project stretch row reserve_transistors), ``model`` (stretch row dynamic_reserve); listed in ``signoff/pending``
   * - D1
     - Output offset -26.6 to +23.6 nA at 3 sigma against 5 nA, from 3 Vos of the low-pass op-amp and 2 Vos of the inverter (sigma 3.0 mV and 2.6 mV, led by 4/1 lvt loads). Their flicker gave about 14 pA/rtHz at 1 Hz referred to the input.
     - serious
     - Inverter op-amp chopped at half the reference frequency from a toggle stage in demod_sw, changing while clk is high. Low-pass op-amp of its own, with a large weak-inversion pair, long loads and a mirror-fed output stage. Now -2.44 to +3.04 nA (doc/notes/output-offset.md). The low-pass op-amp's flicker is held with the rest of the channel's noise by the model's row model_noise.
     - ``offset`` (row output_offset, 30 samples at tt), ``model`` (row model_noise)
   * - D2
     - 20 mV of supply ripple at the 20 kHz carrier reached the input through vmid and the photodiode's 20 pF (0.79 nA at ss_cold).
     - minor
     - vmid stays supply-referenced. A single pole below 150 Hz with a timed fast start was built first and made the quadrature case of ``ripple`` drift (1.02 nA at ff_hot, doc/notes/vmid-filter-step.md), so the divider feeds a two-pole filter (3 MOhm into 66 pF, 12 MOhm into 15 pF) that cuts 20 kHz by 52 dB at ss_cold and settles without a fast start. The rest of the carrier ripple comes from the supply rejection of the TIA and band-pass op-amps.
     - ``ripple_carrier`` (project row carrier_ripple) and ``vmid_settle`` (project row vmid_settling), all corners
   * - D3
     - vmid buffer margin 54, 42 and 25 degrees at 10, 20 and 100 pF on vmid (ss_cold).
     - serious
     - Isolating resistor (now 429 Ohm, E3), feedback from vmid through 200 kOhm and from the op-amp output through 10 pF, and gate capacitance on vmid (now 102 pF, E3). Stated load 10 pF to 1 nF.
     - ``loops`` at seven loads from 10 pF to 1 nF with probes at the op-amp output and at the pin (rows vmid_phase_margin and vmid_max_load); ``vmid_kick`` at 10 pF and 1 nF (row vmid_adc_load)
   * - D4
     - At 500 nA on 1.62 V, -40 C with high passives the output reached 1.536 V, the low-pass output device was in triode and the band-pass output device had no saturation margin.
     - serious
     - vmid at 0.46 of the supply. Shared op-amp loads 16/2 and output device 32/1. Low-pass op-amp with a mirror-fed output stage in weak inversion. On that crossing the band-pass output devices keep 128 mV and 89 mV of margin and the low-pass output pmos 70 mV (doc/notes/output-headroom.md).
     - ``fullscale`` (row full_scale), all corners and the crossings record
   * - D5
     - Crossings and ambient light were not run.
     - serious
     - ``make crossings`` runs every row's bench at six crossings and ``make ambient`` runs the ambient bench at the three corners and the crossings, each with its record (doc/crossings.md).
     - crossings and ambient records
   * - D6
     - Only the TIA input carried a wiring estimate.
     - serious
     - 0.1 fF per um on every net between blocks and on the long nets inside them, with the lengths in the README. A test resolves each estimate's node, because ngspice leaves a misspelt one floating.
     - every channel, TIA and loop bench; ``make test``
   * - D7
     - Undrawable sizes in tia_core (Rz 1 um wide, MIM above 30 um) and unfingered devices.
     - minor
     - tia_core resized to the generators' widths and fingered, then drawn. The devices of the other cells that the generators cannot draw yet are listed in doc/notes/undrawable-sizes.md.
     - DRC and LVS of tia_core (``signoff/tia_core.toml``)
   * - D8
     - The TIA and band-pass op-amps' 4/1 lvt loads led their noise at 20 kHz.
     - minor
     - TIA loads 8/4 in fingers (5.1 against 13.4 nV/rtHz each at tt), shared op-amp loads 16/2. The loop gain at 20 kHz was kept (doc/notes/tia-core-sizing.md).
     - ``tia_noise`` (row input_noise), ``tia_ac`` (row transimpedance)
   * - D9
     - The start-up fault patch applied only with fuzz, and two faults covered 2 of 15 rows.
     - minor
     - Patch regenerated. Three faults added: the demodulator's inputs swapped (dc_output), the low-pass Miller capacitor drawn at half its side (lpf_phase_margin) and one RF via left out of the drawn core (lvs). Shorting the low-pass phase-lead resistor was tried first and moved the margin only from 69 to 66 degrees with the new low-pass op-amp, so it was not kept.
     - faults of both configurations
   * - E1
     - ``fullscale`` takes no dark run, so offset reads as nonlinearity (-10.5 % on one mismatch sample).
     - serious
     - ``fullscale`` runs the dark case in the same deck and reads (v500 - v0)/(5 (v100 - v0)) - 1, with the gain check of E2 on v100 - v0. At tt it reads -0.02 %, where the old read gave -0.16 % (``fullscale`` at tt, schematic). On the stand-in, 19.5 mV of dark output reads 0.00 % against -10.6 % without the subtraction.
     - ``fullscale`` (row full_scale), all corners; ``tests/test_bench_fullscale.py``
   * - E2
     - ``ripple``, ``vmid_kick`` and ``offset`` divide by any positive gain.
     - serious
     - ``ripple``, ``ripple_carrier``, ``vmid_kick``, ``offset``, ``fullscale``, ``reserve`` and ``ambient`` share one guard (``benches/gain_check.inc``), so each prints a failing figure unless its measured gain lies within 6 dB of 1.273 mV/nA. ``ripple``, ``ripple_carrier`` and ``offset`` read their dark and ripple cases from the low-pass input and summing node after 0.3 ms, which predict the settled output to within 1 uV (``benches/lowpass_average.inc``, checked against 5 ms runs of ``ripple`` at tt, schematic), and fail when the settled output of their 100 nA run lies more than 2 % from its prediction. ``ripple_carrier`` is the ripple deck at 20 kHz through one shared include.
     - stand-in tests of each bench at 1.08e-4 mV/nA, zero, inverted and just outside and inside 6 dB; ``tests/test_reserve_measure.py`` and ``tests/test_ambient_measure.py`` for ``reserve`` and ``ambient``, whose guard read the magnitude of the dark output and so passed an inverted channel
   * - E3
     - ``vmid_kick`` samples vmid at one instant, 5 us after the rising edge.
     - serious
     - ``vmid_kick`` screens sampling instants 3.125 us apart over the whole period, and 0.78 us apart in the shares that end within 5 us before a clock edge (24 in all), at 10 pF and at 1 nF, then settles the worst instant of each load and judges the worse. The worst share ends just before a clock edge. With the 713 Ohm isolating resistor and 51 pF of gate on vmid, row vmid_adc_load read 0.66, 0.80 and 1.19 nA at tt, ss_cold and ff_hot and was missed at ff_hot. The error follows the charge drawn through the isolating resistor rather than the depth of the dip, so the resistor is now 429 Ohm and the bias core carries 102 pF of gate on vmid. With the low-noise low-pass and the finer screen the row reads 0.50, 0.58 and 0.85 nA (``make check``, ``vmid_kick``, doc/notes/vmid-sampling-instant.md).
     - ``vmid_kick`` (project row vmid_adc_load), all corners; ``tests/test_bench_vmid_kick.py``
   * - E4
     - ``tia_loop`` reads the margin at the first fall with no phase normalisation.
     - minor
     - ``tia_loop`` and ``loops`` share one margin read. The phase starts within 180 degrees of zero, the worst margin over every 0 dB crossing is taken, and a loop whose low-frequency phase lies more than 90 degrees from zero fails. Every loop crosses once at the three corners, so the figures stand (``tia_loop`` 67.3 and 63.0 degrees at tt and ss_cold, extracted).
     - ``tia_loop``, ``loops``; stand-in tests with crossings in both orders (``make test``)
   * - E5
     - ``startup`` lists tlast in may_fail, and ff_hot starts from leakage with the start-up device open.
     - minor
     - tlast and the final error start each run at failing values, tlast is measured only once the current has settled, and may_fail is gone. With the device open the row reads 1e6 at tt and ss_cold, while ff_hot starts from leakage in 5.71 us, so only tt and ss_cold test the device (doc/notes/startup-device-cover.md).
     - ``startup`` (row startup), fault ``startup_open``; stand-in tests (``make test``)
   * - E6
     - Benches with no row back figures of this review.
     - minor
     - ``tia_dev`` names no device and runs on the extracted core under the project row tia_opamp_noise, the plan's 80 nV/rtHz (18.8, 16.0 and 23.4 nV/rtHz at tt, ss_cold and ff_hot). The low-pass noise of D1 is part of the model's noise figure under the project row model_noise. ``opamp_dc``, ``bias_dc``, ``bpf_ac`` and ``demod_dev`` backed no figure and were dropped.
     - rows tia_opamp_noise and model_noise; stand-in tests (``make test``)
   * - E7
     - ``loops`` lacked the 1 pF wire estimate on iin.
     - minor
     - Added, with the other wiring estimates.
     - ``loops``
   * - E8
     - Mismatch reaches only the offset bench.
     - minor
     - Project row supply_ripple_mismatch holds ``ripple.error_na`` to 1 nA on five fixed-seed mismatch samples at tt, since the ripple error rests on the supply rejection of each op-amp. The samples read 0.32 to 0.37 nA (``ripple``, 5 samples at tt, schematic).
     - ``ripple`` (project row supply_ripple_mismatch, 5 samples at tt)
   * - V1
     - Cutting the TIA compensation capacitor raises its margin, so that fault would not be caught, and a schematic patch never reaches the drawn core.
     - serious
     - Faults moved to the demodulator inputs and the low-pass Miller capacitor. The drawn core's fault patches its layout script.
     - faults
   * - V2
     - A chopped low-pass op-amp would put about 2 Vos at the chopping frequency on the output pin.
     - serious
     - The low-pass op-amp is sized for offset, not chopped, so the output carries no chopping ripple.
     - ``offset``
   * - V3
     - A vmid load tested only at its ends misses the mid-range dip of an isolated buffer.
     - serious
     - Seven loads from 10 pF to 1 nF at every corner.
     - ``loops``
   * - V4
     - A vss-referenced vmid breaks the swing budget.
     - serious
     - vmid stays supply-referenced, at 0.46 of the supply for output headroom.
     - ``fullscale``, ``ripple_carrier``
   * - V5
     - The second round of work held four redesigns, bench fixes and a drawn core at once.
     - serious
     - Bench fixes E1 to E8 are left to the model and datasheet work, except where a new bench needed the same guard.
     - none needed
