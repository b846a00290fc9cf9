Design review
=============

The channel plan was reviewed before design by readers who had only the specification, the plan and the locked limits (R1 to R12), and again later from the plan and the specification alone (S1 to S3). The first channel in transistors was then reviewed from its netlists, operating points, waveforms, benches and faults (D1 to D9 for circuits and corners, E1 to E8 for bench measurements), and the revised plan was read once more (V1 to V5). The signed-off channel was reviewed a third time from its netlists, waveforms, layout, model, benches and datasheet (F1 to F15), and the plan's step beyond the specification was read by one reviewer (B1 to B5). Each finding below carries the failing case, its severity, the fix taken into the design and the bench or run that covers it. A finding whose cover is a part not yet built is marked as such and has its row in ``signoff/pending``.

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
     - TIA input pair large and in weak inversion, loads 8/4 (op-amp noise from ``tia_dev`` in the README's results table), band-pass R1 of 95 kOhm (B2).
     - ``tia_noise`` (row input_noise), all corners
   * - R3
     - The ripple budget used the band-pass rejection at tt. At ss_cold the band-pass passes more of 100 kHz and the vmid filter is faster, so the allocations summed past 1 nA.
     - serious
     - Budget redone at ss_cold. The bench divides the ripple error by the gain it measures at the same corner (see S1).
     - ``ripple`` (row supply_ripple), all corners
   * - R4
     - The TIA stability rule scaled the op-amp GBW with 1/RC as if the photodiode scaled too. At ss_cold the feedback factor is 0.136 and a second pole at 4 MHz gives 51 to 53 degrees.
     - serious
     - TIA op-amp second pole at 18.7 MHz at ss_cold and 13.3 MHz at ff_hot on the extracted core (``tia_ac`` on the revision that drew the core, doc/notes/tia-core-layout.md), with 1 pF of wiring estimate on the input.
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
     - ``ambient`` at the three corners and the crossings (``make ambient``); the model's reserve takes each stage's transfer curve from a ramp of that stage at the corner, so it clips where the transistors do (rows dynamic_reserve and reserve_transistors of ``make check`` in the README's results table)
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
     - Open. Confirmed on transistors and on the model at ff_hot (rows reserve_transistors and dynamic_reserve of ``make check`` in the README's results table). Moving the centre up costs the binding DC output row at ss_cold (doc/notes/reserve-clipping.md).
     - ``reserve`` (project stretch row reserve_transistors), ``model`` (stretch row dynamic_reserve); listed in ``signoff/pending``
   * - D1
     - Output offset -26.6 to +23.6 nA at 3 sigma against 5 nA, from 3 Vos of the low-pass op-amp and 2 Vos of the inverter (sigma 3.0 mV and 2.6 mV, led by 4/1 lvt loads). Their flicker gave about 14 pA/rtHz at 1 Hz referred to the input.
     - serious
     - Inverter op-amp chopped at half the reference frequency from a toggle stage in demod_sw, changing while clk is high. Low-pass op-amp of its own, with a large weak-inversion pair and long loads (doc/notes/output-offset.md). The row's figure of this revision is in the README's results table (``offset``, 30 samples at tt, ``make check``). The low-pass op-amp's flicker is held with the rest of the channel's noise by the model's row model_noise.
     - ``offset`` (row output_offset, 30 samples at tt), ``model`` (row model_noise)
   * - D2
     - 20 mV of supply ripple at the 20 kHz carrier reached the input through vmid and the photodiode's 20 pF (0.79 nA at ss_cold).
     - minor
     - vmid stays supply-referenced. A single pole below 150 Hz with a timed fast start was built first and made the quadrature case of ``ripple`` drift (1.02 nA at ff_hot, doc/notes/vmid-filter-step.md), so the divider feeds a two-pole filter (now 2.6 MOhm into 59 pF and 7.8 MOhm into 29 pF, cells/bias_core.spice) that settles without a fast start. The rest of the carrier ripple comes from the supply rejection of the TIA and band-pass op-amps.
     - ``ripple_carrier`` (project row carrier_ripple) and ``vmid_settle`` (project row vmid_settling), all corners
   * - D3
     - vmid buffer margin 54, 42 and 25 degrees at 10, 20 and 100 pF on vmid (ss_cold).
     - serious
     - Isolating resistor (now 429 Ohm, E3), feedback from vmid through 200 kOhm and from the op-amp output through 10 pF, and capacitance on vmid (now 100 pF of gate with MIM above it, E3). Stated load 10 pF to 1 nF.
     - ``loops`` at seven loads from 10 pF to 1 nF with probes at the op-amp output and at the pin (rows vmid_phase_margin and vmid_max_load); ``vmid_kick`` at 10 pF and 1 nF (row vmid_adc_load)
   * - D4
     - At 500 nA on 1.62 V, -40 C with high passives the output reached 1.536 V, the low-pass output device was in triode and the band-pass output device had no saturation margin.
     - serious
     - vmid at 0.46 of the supply. Shared op-amp loads 16/2 and output device 32/1. Low-pass op-amp with an nmos output and a weak-inversion pmos source (F1). The margins of this revision on that crossing are in doc/headroom.md (``make headroom``, B3).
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
     - tia_core resized to the generators' widths and fingered, then drawn. Every other cell has since been resized to what the generators draw (F2).
     - DRC and LVS of tia_core (``signoff/tia_core.toml``)
   * - D8
     - The TIA and band-pass op-amps' 4/1 lvt loads led their noise at 20 kHz.
     - minor
     - TIA loads 8/4 in fingers (5.1 against 13.4 nV/rtHz each at tt), shared op-amp loads 16/2. The loop gain at 20 kHz was kept (doc/notes/tia-core-sizing.md).
     - ``tia_noise`` (row input_noise), ``tia_ac`` (row transimpedance)
   * - D9
     - The start-up fault patch applied only with fuzz, and two faults covered 2 of 15 rows.
     - minor
     - Patch regenerated. Three faults added: the demodulator's inputs swapped (dc_output), the low-pass Miller capacitor cut to a quarter, now four of its sixteen units (lpf_phase_margin) and one RF via left out of the drawn core (lvs). Shorting the low-pass phase-lead resistor was tried first and moved the margin only from 69 to 66 degrees with the new low-pass op-amp, so it was not kept.
     - faults of both configurations
   * - E1
     - ``fullscale`` takes no dark run, so offset reads as nonlinearity (-10.5 % on one mismatch sample).
     - serious
     - ``fullscale`` runs the dark case in the same deck and reads (v500 - v0)/(5 (v100 - v0)) - 1, with the gain check of E2 on v100 - v0. On the revision of the fix it read -0.02 % at tt, where the old read gave -0.16 % (``fullscale`` at tt, schematic). On the stand-in, 19.5 mV of dark output reads 0.00 % against -10.6 % without the subtraction.
     - ``fullscale`` (row full_scale), all corners; ``tests/test_bench_fullscale.py``
   * - E2
     - ``ripple``, ``vmid_kick`` and ``offset`` divide by any positive gain.
     - serious
     - ``ripple``, ``ripple_carrier``, ``vmid_kick``, ``offset``, ``fullscale``, ``reserve`` and ``ambient`` share one guard (``benches/gain_check.inc``), so each prints a failing figure unless its measured gain lies within 6 dB of 1.273 mV/nA. ``ripple``, ``ripple_carrier`` and ``offset`` read their dark and ripple cases from the low-pass input and summing node after 0.3 ms, which predict the settled output to within 1 uV (``benches/lowpass_average.inc``, checked against 5 ms runs of ``ripple`` at tt, schematic), and fail when the settled output of their 100 nA run lies more than 2 % from its prediction. ``ripple_carrier`` is the ripple deck at 20 kHz through one shared include.
     - stand-in tests of each bench at 1.08e-4 mV/nA, zero, inverted and just outside and inside 6 dB; ``tests/test_reserve_measure.py`` and ``tests/test_ambient_measure.py`` for ``reserve`` and ``ambient``, whose guard read the magnitude of the dark output and so passed an inverted channel
   * - E3
     - ``vmid_kick`` samples vmid at one instant, 5 us after the rising edge.
     - serious
     - ``vmid_kick`` screens sampling instants 3.125 us apart over the whole period, and 0.78 us apart in the shares that end within 5 us before a clock edge (24 in all), at 10 pF and at 1 nF, then settles the worst instant of each load and judges the worse. The worst share ends just before a clock edge. With the 713 Ohm isolating resistor and 51 pF of gate on vmid, row vmid_adc_load read 0.66, 0.80 and 1.19 nA at tt, ss_cold and ff_hot and was missed at ff_hot. The error follows the charge drawn through the isolating resistor rather than the depth of the dip, so the resistor is now 429 Ohm and the bias core carries 102 pF of gate on vmid. The row's figures of this revision are in the README's results table (``vmid_kick``, ``make check``, doc/notes/vmid-sampling-instant.md).
     - ``vmid_kick`` (project row vmid_adc_load), all corners; ``tests/test_bench_vmid_kick.py``
   * - E4
     - ``tia_loop`` reads the margin at the first fall with no phase normalisation.
     - minor
     - ``tia_loop`` and ``loops`` share one margin read. The phase starts within 180 degrees of zero, the worst margin over every 0 dB crossing is taken, and a loop whose low-frequency phase lies more than 90 degrees from zero fails. Every loop crosses once at the three corners (``tia_loop`` and ``loops`` of ``make check``, README's results table).
     - ``tia_loop``, ``loops``; stand-in tests with crossings in both orders (``make test``)
   * - E5
     - ``startup`` lists tlast in may_fail, and ff_hot starts from leakage with the start-up device open.
     - minor
     - tlast and the final error start each run at failing values, tlast is measured only once the current has settled, and may_fail is gone. With the device open the row reads 1e6 at tt and ss_cold, while ff_hot starts from leakage, so only tt and ss_cold test the device (doc/notes/startup-device-cover.md).
     - ``startup`` (row startup), fault ``startup_open``; stand-in tests (``make test``)
   * - E6
     - Benches with no row back figures of this review.
     - minor
     - ``tia_dev`` names no device and runs on the extracted core under the project row tia_opamp_noise, the plan's 80 nV/rtHz (figures in the README's results table). The low-pass noise of D1 is part of the model's noise figure under the project row model_noise. ``opamp_dc``, ``bias_dc``, ``bpf_ac`` and ``demod_dev`` backed no figure and were dropped.
     - rows tia_opamp_noise and model_noise; stand-in tests (``make test``)
   * - E7
     - ``loops`` lacked the 1 pF wire estimate on iin.
     - minor
     - Added, with the other wiring estimates.
     - ``loops``
   * - E8
     - Mismatch reaches only the offset bench.
     - minor
     - Project row supply_ripple_mismatch holds ``ripple.error_na`` to 1 nA on five fixed-seed mismatch samples at tt, since the ripple error rests on the supply rejection of each op-amp. The samples of this revision are in the README's results table (``ripple``, 5 samples at tt, ``make check``).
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
   * - F1
     - With 20 mV peak of 100 kHz supply ripple, out carried 13.5 mV peak against vmid at tt, about 10 nA to an ADC sampling once a period, though the averaged error was 0.10 nA. The low-pass output pmos followed vdd above its crossover, through a Miller capacitor to a vdd-referenced node.
     - serious
     - ``ripple`` reads out - vmid at 16 instants across the period, each averaged over whole periods, under the project row sampled_ripple (10.55 nA at tt before the fix). The low-pass op-amp has an nmos common-source output, so its Miller capacitor refers out to vss, a cascoded pair, a cascoded mirror for its pmos source and a filtered bias on its nmos gates (doc/notes/lpf-supply-rejection.md).
     - ``ripple`` (project row sampled_ripple), all corners; ``tests/test_bench_ripple.py``
   * - F2
     - The channel as sized came to about 0.8 mm2, the low-pass 0.59 mm2 of it.
     - serious
     - scripts/area.py estimates each block from the generators' drawn pitch (``make area``, table in the README). The low-pass shunt capacitor is nfet_01v8_lvt gate, c2 and the Miller capacitors are MIM with cap_mim_m3_2 over cap_mim_m3_1, resistors that set no ratio with RF are 0.69 um or 1.41 um wide, and every device is drawable (doc/notes/block-area.md, doc/notes/lpf-area.md). Every block is within its budget.
     - ``make area``; ``tests/test_area.py``
   * - F3
     - 20 mV at 100 kHz between the channel's vss and the photodiode's anode gave 12.4 nA.
     - serious
     - No circuit fix is possible, because the photodiode's 20 pF turns the bounce into input current. The datasheet states the sensitivity, the bounce allowed for 1 nA and substrate taps tied to the channel's vss around the photodiode.
     - ``make ground`` (doc/ground.md); ``tests/test_bench_ground.py``
   * - F4
     - The ambient limit at ss, 1.62 V, 125 C with high passives was 5.36 uA, at a crossing that no record ran, while the datasheet named another case as the worst.
     - minor
     - Crossing ss_hot_lowv_hipass added to sweeps/crossings.toml, and the datasheet names the worst ambient case from the record.
     - ``make crossings`` and ``make ambient`` (doc/crossings.md)
   * - F5
     - NMOS tails at ss_cold kept 61 mV (band-pass), 90 mV (TIA), 94 mV (inverter) and 101 mV (vmid buffer) above vdsat.
     - minor
     - Op-amp pairs 48/1 with 32/1 tails, and a low-pass tail of its own size (doc/notes/opamp-tail-headroom.md). The TIA core's tail is not resized, because the drawn core is not redrawn in this revision, and stands in ``signoff/pending``.
     - ``make headroom`` (doc/headroom.md, ss_cold with five mismatch samples); ``tests/test_headroom.py``
   * - F6
     - bias_core's sinks carried 5.95, 2.93 and 1.70 times the diode current where their comments said 5, 2.5 and 1.5, from the models' width bins and channel-length modulation.
     - minor
     - The beta-multiplier pair and every sink are repeated instances of one 2/3 unit, and each sink's comment states the ratio of the tt operating point (doc/notes/bias-core-units.md).
     - operating point of bias_core at tt (doc/notes/bias-core-units.md); ``make headroom``
   * - F7
     - The datasheet's output ripple came from runs that no bench makes.
     - minor
     - The datasheet takes the ripple on out from the sampled reads of ``fullscale`` and ``ripple``.
     - ``fullscale`` (project row sampled_fullscale) and ``ripple`` (sampled_ripple)
   * - F8
     - The 0.1 to 10 Hz noise left out photodiode shot noise, which takes 3.71 pA in the dark to 6.88 to 8.57 pA rms with 5 uA of ambient.
     - minor
     - The model adds 2 q I at the TIA input, with I the ambient plus the 100 nA signal's mean, folded like the front end's noise, and prints noise_1ua_pa and noise_5ua_pa. The datasheet shows noise against ambient as a curve.
     - ``model`` bench figures; ``tests/test_model_channel.py``
   * - F9
     - The model's noise tests used white densities only, so interpolating on a linear axis passed every test.
     - minor
     - Densities are interpolated as power laws between simulated points, and 1/f and 1/f2 densities given at whole decades are tested against their hand sums. The linear-axis and mixed-axis mutations each fail these tests on a scratch copy.
     - ``make test``
   * - F10
     - The model's netlist reader dropped any device it did not know, and the simulated band-pass was never compared with the solved one.
     - minor
     - An unknown device in a cell that the model reads is an error. The model bench prints bpf_solve_error_pct over 5 to 100 kHz and exits non-zero above 2 %.
     - ``model`` bench; ``tests/test_model_netlist.py``, ``tests/test_model_bench.py``
   * - F11
     - Figures in this table and in the notes differed from the runs they cited.
     - minor
     - Figures of the current revision are named by their run or point to the README's results table, which is taken from one ``make check``. Older figures in the notes name the run and revision that made them.
     - reading this table against the README's results table
   * - F12
     - tia_noise's input-noise read had no stand-in test.
     - minor
     - A stand-in whose every noise source is a resistor of known value, with the bench's resistor guard, which now fails a named resistor that is missing.
     - ``tests/test_tia_noise_measure.py``
   * - F13
     - The layout fault's text named the third RF strip, while its via is on the second active strip.
     - minor
     - Text corrected.
     - reading tests/faults/rf_contact_missing.patch
   * - F14
     - The reserve curve spanned +-140 % on a linear axis and hid the 1 % line, and the linearity curve was flat by construction.
     - minor
     - The reserve curve is drawn on a symmetric log axis with the +-1 % lines, and the linearity curve shows transistor points from the records bench beside the model.
     - ``make curves``; ``tests/test_plot_curves.py``
   * - F15
     - The datasheet gave no clock requirements, absolute maximum conditions or application circuit.
     - minor
     - Datasheet sections added. The clock requirements rest on a recorded transistor sweep of duty cycle, edge time and frequency.
     - ``make clock`` (doc/clock.md); ``tests/test_bench_clock.py``
   * - B1
     - Raising every low-pass resistance by k adds about 3.7 (k - 1) pA2 at ff_hot, so resistance alone cannot shrink the low-pass to 0.10 mm2.
     - serious
     - Low-pass resistances 1.15 times their earlier values, shunt capacitance as gate capacitance biased in inversion (within 2 % over the node's swing, doc/notes/lpf-mos-capacitor.md), budget 0.15 mm2.
     - ``model`` (row model_noise), all corners; ``make area``
   * - B2
     - The band-pass gain and Q fix Ca/Cb near 16 and its noise fixes R1 at 100 kOhm or less, so Ca stays near 106 pF.
     - serious
     - R1 at 95 kOhm and 2.85 um wide, R2 0.69 um wide, Ca and Cb as identical MIM units on both MIM layers (doc/notes/bpf-narrow-feedback.md). Budget 0.08 mm2.
     - ``tia_noise`` (row input_noise), ``model`` (row model_noise), ``make area``
   * - B3
     - A 100 mV saturation margin for every device cannot hold at full scale on the highest-gain crossing, where the low-pass output pmos and the band-pass output nmos share about 160 mV.
     - serious
     - Tails and mirrors hold 100 mV at ss_cold by their own sizing, and output devices 50 mV at full scale on the worst crossing.
     - ``make headroom`` (doc/headroom.md)
   * - B4
     - A 10 % ambient margin at the hot crossing needs about 17 mV more TIA output headroom, which only a redrawn core can give.
     - serious
     - No margin is demanded beyond the stated 5 uA in this revision. The datasheet states that ff, 1.62 V, 125 °C with high passives falls short of 5 uA.
     - ``make ambient`` (doc/crossings.md)
   * - B5
     - A ground row with the anode on the channel's vss cannot see bounce between the substrate under the photodiode and the channel's vss.
     - serious
     - No CI row. A recorded run measures the anode sensitivity at 20 kHz and 100 kHz and the error from chip-ground bounce with the anode local, and the datasheet states the allowed bounce and the taps.
     - ``make ground`` (doc/ground.md)
   * - G3
     - The README's and datasheet's tables came from an earlier revision's run (305 µA, 66.8° where this revision reads about 327 µA, 80.3°).
     - serious
     - Every table generated from one ``make check``; ambient shortfall, sinusoidal gain and static ``out`` load stated.
     - ``scripts/datasheet_tables.py``; ``make test``
   * - H1
     - At ff, 1.98 V, −40 °C the start-up pull-up outran its sink: xmst stayed on and the bias core oscillated near 13 MHz.
     - serious
     - Pull-up of four series pfets, sink of four units.
     - ``startup`` (rows startup_release, bias_ripple); fault ``startup_pullup_parallel``
