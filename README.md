# Fourel

Fourel is an optical lock-in receiver channel for SKY130 with 1.8 V devices. It recovers a photodiode current modulated at 20 kHz by synchronous detection. A transimpedance amplifier converts the current to a voltage, a band-pass filter removes ambient light and out-of-band interference, a switching demodulator driven by the reference clock folds the carrier down to DC, and a low-pass output stage averages the result. A photocurrent modulated sinusoidally with 100 nA peak about a mean of 100 nA, in phase with the reference, gives 127.3 mV above the mid-rail reference `vmid`, and full scale is 500 nA peak. Light switched fully on and off at the carrier gives a larger output for the same peak, outside the typical row dc_output_typical, because its fundamental is 4/π times that peak. Every circuit is hand-written SPICE on the kit's devices.

```
 iin ──►[ TIA  ]──vt──►[ BPF   ]──vb──►[ demodulator      ]──vd──►[ LPF  ]──► out
  PD    100 kΩ          −10 at          ±1, selected by clk         −2 at DC
 20 pF  +1 to vmid      20 kHz          (inverter + selector)       500 Hz
        [ bias: constant-gm reference, start-up, vmid divider and buffer ]──► vmid, bias currents
```

## Results

Every channel figure below comes from one run of `make check` (`signoff run signoff/fourel.toml` and `signoff run signoff/tia_core.toml`) on a clean clone, with the circuits, benches and model of this revision, and each row names the bench that made it. Rows marked extracted were simulated on the drawn TIA core's capacitance extraction with every other block as its schematic, the rest on the schematics with the wiring estimate below. An empty cell is a corner that the row does not bind. Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, low passives) and ff_hot (ff, 1.98 V, 125 °C, high passives). The same rows at ten crossings of these ranges, and the ambient-light runs, are in doc/crossings.md.

<!-- begin results -->
| row | limit | bench | netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| transimpedance | 98 to 102 dBΩ | tia_ac | extracted | 99.98 | 98.31 | 101.64 |
| transimpedance, core alone | 98 to 102 dBΩ | tia_core_ac | extracted | 99.98 | 98.31 | 101.64 |
| input_noise | ≤ 1.5 pA/√Hz | tia_noise | extracted | 0.71 | 0.70 | 0.74 |
| tia_phase_margin | ≥ 55° | tia_loop | extracted | 67.3 | 63.0 | 70.7 |
| dc_output | ±3.5 dB | channel | extracted | +0.35 | −2.12 | −1.03 |
| dc_output_typical | ±1 dB at tt | channel | extracted | +0.35 |  |  |
| supply_ripple (100 kHz) | ≤ 1 nA | ripple | extracted | 0.37 | 0.49 | 0.47 |
| supply_ripple_mismatch (own row) | ≤ 1 nA, 5 samples at tt | ripple | extracted | 0.33 to 0.38 |  |  |
| supply_current | ≤ 500 µA at tt | channel | extracted | 305 |  |  |
| full_scale | ±2 % | fullscale | extracted | −0.02 | +0.01 | −0.01 |
| bpf_phase_margin | ≥ 45° | loops | extracted | 66.8 | 75.0 | 60.3 |
| demod_phase_margin | ≥ 45° | loops | extracted | 94.9 | 87.5 | 98.9 |
| lpf_phase_margin | ≥ 45° | loops | extracted | 62.0 | 58.6 | 65.7 |
| vmid_phase_margin, worst of 10 pF to 1 nF | ≥ 45° | loops | extracted | 55.4 | 53.5 | 59.5 |
| startup | ≤ 20 µs | startup | schematic | 0.76 | 0.52 | 2.35 |
| tia_opamp_noise (own row) | ≤ 80 nV/√Hz | tia_dev | extracted | 18.8 | 16.0 | 23.4 |
| carrier_ripple (20 kHz, own row) | ≤ 1 nA | ripple_carrier | extracted | 0.49 | 0.48 | 0.67 |
| vmid_settling (own row) | ≤ 10 ms | vmid_settle | schematic | 2.01 | 1.49 | 2.64 |
| vmid_max_load, 1 nF (own row) | ≥ 45° | loops | extracted | 74.5 | 72.0 | 76.4 |
| vmid_adc_load (own row) | ≤ 1 nA | vmid_kick | extracted | 0.50 | 0.58 | 0.85 |
| output_offset (stretch) | ±5 nA at 3σ | offset, 30 samples at tt | extracted | −1.64 to +1.73 |  |  |
| reserve_transistors (own stretch row) | ±1 % | reserve | extracted | +0.08 | +0.42 | −1.03 (missed) |
| model_agreement | ≤ 5 % at tt | model | model | 0.25 |  |  |
| model_dc_output (own row) | ±1 dB at tt | model | model | +0.37 |  |  |
| model_noise, 0.1 to 10 Hz at the input (own row) | ≤ 5 pA rms | model | model | 3.71 | 3.98 | 4.84 |
| dynamic_reserve (stretch) | ≤ 1 % | model | model | 0.02 | 0.00 | 1.17 (missed) |
<!-- end results -->

The drawn TIA core passes DRC and LVS with zero errors (tia_core.area_um2 = 18374), and its planted layout fault fails LVS. The circuit faults (start-up device open, start-up pull-up wired in parallel, band-pass R1 at half value on the transistors and on the model, demodulator inputs swapped, low-pass Miller capacitor at a quarter of its value) each fail their row. The channel's verdict and the core's are both SIGNOFF PASS, with the two stretch rows dynamic_reserve and reserve_transistors missed at ff_hot, where the band-pass clips on the interferer (doc/notes/reserve-clipping.md). signoff's table names every row of the channel's configuration "schematic", although each run's netlist holds the extracted core wherever tia_core is instantiated. The rows marked extracted above were read from those netlists, and the rows marked model come from the channel model, whose block runs use the same netlists.

Rows not built, and rows missed at some corner, stand in `signoff/pending` with their best figure.

## Blocks

| cell | file | contents |
|---|---|---|
| bias_core | cells/bias_core.spice | beta multiplier with a res_high_po source resistor, start-up, five current sinks, vmid divider at 0.46 of the supply with a two-pole filter (-3 dB near 410 Hz), 100 pF of gate and stacked MIM on vmid; the pair and sinks are one repeated unit |
| opamp | cells/opamp.spice | two-stage Miller op-amp, nfet_01v8_lvt input pair, for the vmid buffer and the band-pass |
| opamp_chop | cells/opamp_chop.spice | the same two-stage op-amp with its input gates and mirror chopped, for the demodulator inverter |
| opamp_lp | cells/opamp_lp.spice | low-offset op-amp for the low-pass, large weak-inversion cascoded pair, nmos common-source output with a weak-inversion pmos source, Miller capacitor referred to vss for supply rejection |
| tia_core | cells/tia_core.spice, layout/tia_core.tcl | TIA op-amp, RF of 100 kΩ (four res_high_po strips, 2.85 µm wide) and CF of 4 pF (four MIM units); drawn |
| demod_sw | cells/demod_sw.spice | non-overlapping clock driver, divide-by-two chopper clock and two lvt transmission gates |
| bias | cells/bias.spice | bias_core and the vmid buffer behind a 429 Ω isolating resistor |
| bpf | cells/bpf.spice | inverting multiple-feedback band-pass, 18 kHz, Q 0.81, centre gain 10.8, MIM units on two stacked layers |
| demod | cells/demod.spice | chopped unity inverter and demod_sw |
| lpf | cells/lpf.spice | inverting multiple-feedback low-pass, gain −2, 506 Hz, Q 0.71 at tt, eleven 575 kΩ strips 0.69 µm wide, shunt capacitor of nfet_01v8_lvt gate to vss, feedback capacitor of MIM on two stacked layers |
| fourel | cells/fourel.spice | the channel, ports `iin clk out vmid vdd vss` |

Every feedback amplifier brings out its op-amp output and the far end of its feedback network as two ports, which the level above joins. The loop benches break that joint with a Tian probe. The vmid buffer has a second, inner loop through its isolating resistor, which `loops` opens with a second probe. The design review and its cover are in doc/design_review.rst, and design failures met on the way are in doc/notes/.

The TIA core is drawn from the kit's Magic device generators by layout/tia_core.tcl (`make layout` writes build/gds/tia_core.gds). It measures 81.6 µm by 225.1 µm (tia_core.area_um2 = 18374), with the input pair in common centroid between dummies, the mirror interdigitated, RF as four strips between dummy strips and CF and Cc as parallel MIM units. doc/tia_core_layout.png is drawn from the GDS by scripts/plot_layout.py (`make layout-png`). The other cells are still schematics, sized so that the generators can draw every device.

## Area

The table below is generated by scripts/area.py (`make area`) and copied unchanged. An undrawn block is estimated as 1.3 times the sum of its device footprints at the pitch that the kit's Magic generators draw (MIM units with their spacing, resistor strips with their heads, transistors with their diffusion and fingers). Within a block, cap_mim_m3_2 units stand over cap_mim_m3_1 units and both over MOS capacitors, so the capacitor footprint is the largest of the three. The drawn TIA core takes its extracted area from its own sign-off (tia_core.area_um2), and the channel adds 15 % for the wiring between blocks. Note that the same rule gives 0.0119 mm² for the TIA core's devices against its drawn 0.0184 mm², so a drawn block can come out larger than its estimate.

| block | source | area (mm2) | budget (mm2) | within |
|---|---|---|---|---|
| tia_core | drawn, sign-off | 0.0184 |  |  |
| bias | estimate | 0.0442 | 0.05 | yes |
| bpf | estimate | 0.0546 | 0.08 | yes |
| demod | estimate | 0.0059 | 0.01 | yes |
| lpf | estimate | 0.1418 | 0.15 | yes |
| channel | with 15 % wiring | 0.3046 | 0.35 | yes |

Devices the generators cannot draw: 0

The per-block notes are doc/notes/block-area.md and doc/notes/lpf-area.md.

## Model

The channel model in model/ is Python (numpy and scipy). It follows the signal path stage by stage. The TIA is the feedback equation with RF, CF, a two-pole op-amp and the 21 pF at its input, fitted to the drawn core's ac response. The band-pass, the demodulator's inverter and the low-pass are solved node by node from their cells' resistors and capacitors, valued at the corner, around the simulated open-loop gain of their own op-amp. Their cells may hold res_high_po, cap_mim_m3_1, cap_mim_m3_2 and MOS capacitors (a 1.8 V nfet or pfet with drain, source and body on vss, or on vdd for a pfet), and any other device is an error. Each size is valued at the corner by a small-signal run of its own at 20 kHz, a MOS capacitor with its gate at 0.46 vdd, where the filter nodes rest. The demodulator applies the clock in time over whole chopper periods, so odd harmonics, phase errors, the inverter's chopped offset and a signal off 20 kHz come out of one calculation. Each stage passes through its own transfer curve, so the model compresses and clips where the transistors do. Noise is the front end's .noise density at the odd harmonics of 20 kHz folded by the square wave (each density taken as a power law between its simulated points), the inverter's white floor for the half of each period it is selected, and the low-pass's own noise. The photodiode's shot noise (2qI, white at the TIA input) folds with the front end's noise. The bench prints the 0.1 Hz to 10 Hz input noise dark (noise_pa), and with 1 µA and 5 µA of ambient photocurrent (noise_1ua_pa, noise_5ua_pa), where I is the ambient plus the 100 nA signal's mean. These read 3.71, 4.60 and 6.93 pA rms at tt, 3.98, 4.88 and 7.28 at ss_cold and 4.84, 5.86 and 8.62 at ff_hot (`signoff sim signoff/fourel.toml model` at each corner). The ambient's DC is taken not to move the front end's own noise.

Every parameter comes from the block runs (model/blocks.sp and model/swing.sp) that the command bench `model` makes at the corner under test through signoff's header and netlist, beside one transistor transient of the whole channel for comparison. The bench also holds the solved band-pass against the band-pass response of its own block run, and ends with a non-zero exit when the two differ by more than 2 % in magnitude anywhere from 5 kHz to 100 kHz. The worst point is printed as bpf_solve_error_pct, 0.010 % at tt and 0.014 % at ss_cold and ff_hot (`signoff sim signoff/fourel.toml model` at each corner). `make model-records` runs the long records at tt, ss_cold and ff_hot: linearity from 1 nA to 500 nA, output against light frequency from 10 Hz to 200 kHz, output against the clock's phase, the dynamic reserve against interferer frequency, and the input noise against ambient light from 0 to 5 µA. The same bench also runs the transistor channel at nine levels from dark to 500 nA (model/linearity.sp), so that the linearity record has transistor points beside the model's. Their results, failures included, are in doc/model-records.md.

## Key parameters

<!-- begin key-parameters -->
| parameter | min | typ (tt) | max | run |
|---|---|---|---|---|
| supply | 1.62 V | 1.8 V | 1.98 V | specification's corners |
| temperature | −40 °C | 27 °C | 125 °C | specification's corners |
| carrier (clk) |  | 20 kHz |  | every channel bench |
| full scale, peak photocurrent |  | 500 nA |  | fullscale |
| channel gain | 0.997 mV/nA | 1.326 mV/nA | 1.326 mV/nA | channel, extracted TIA core |
| input noise, 0.1 to 10 Hz | 3.71 pA rms | 3.71 pA rms | 4.84 pA rms | model (.noise estimate) |
| supply current | 281 µA | 305 µA | 344 µA | channel, extracted TIA core |
| area of the drawn TIA core |  | 18374 µm² |  | tia_core sign-off |
<!-- end key-parameters -->

The figures come from the same `make check` run as the results above, and from the model's records (`make model-records`) for the noise. doc/datasheet.md gives every key parameter with its run, the electrical characteristics row by row, the typical performance curves and the application notes (clock alignment, ambient light, `vmid` loading, start-up and bring-up).

## Signal interface

| pin | direction | level and load |
|---|---|---|
| iin | input | photodiode cathode, anode on vss, held at `vmid` by the TIA. Up to 20 pF of photodiode and 1 pF of wire, ambient photocurrent up to 5 µA. The gain holds for a sinusoidal modulation, and light switched on and off gives a larger output, outside the typical row |
| clk | input | reference clock, 0 to vdd at 20 kHz, high while the modulated light is on. The benches drive it through 1 kΩ with 10 ns edges |
| out | output | vmid + 1.273 mV per nA of peak photocurrent in phase with clk, read against vmid, a static capacitance of up to 10 pF (an ADC that resets its sampling capacitor needs a buffer, see the datasheet's Output ripple note) |
| vmid | output | 0.46 vdd, any capacitance from 10 pF to 1 nF, sampled by the ADC with up to 10 pF once per reference period |
| vdd, vss | supply | 1.62 V to 1.98 V, −40 °C to 125 °C |

The output is read against `vmid`, which sits at 0.46 of the supply so that the output keeps its saturation margin at full scale on 1.62 V. The inverter's chopper runs at half the reference frequency and its residue is averaged by the 500 Hz low-pass. The ripple left on `out` is given in the datasheet.

## Wiring estimate

Schematic benches load every net between blocks, and the long nets inside the filter blocks, with 0.1 fF per µm of route, the kit's met2 capacitance to substrate (about 0.08 fF/µm at minimum width) rounded up for neighbours. The lengths assume the blocks in a row in signal order with the bias block at one end: 200 µm for vt and vd, 300 µm for vb, 100 µm for the inverter output, 400 µm for clk, 200 µm for out, 1000 µm for vmid, 150, 350, 550 and 750 µm for the bias lines of the TIA, band-pass, demodulator and low-pass, 200 µm for the vmid filter node, 300 µm for the band-pass summing and coupling nodes, 100 µm for the inverter's summing node, and 300 µm and 400 µm for the low-pass summing and shunt nodes. The photodiode's wire to the pad is 1 pF. The drawn TIA core carries its extracted capacitance instead. benches/wires.inc holds the channel's estimate, and `make test` checks that each estimate lands on a real net.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's locked rows in `signoff/fourel.limits.toml` and `signoff/tia_core.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row not yet met with its best figure and each part not yet built.

Two commands do the whole set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | installs what is missing, draws the TIA core, then simulates the channel at tt and prints its DC output error and supply current |
| `make check` | installs what is missing, runs the tests, draws the TIA core, runs `signoff run` whole on `signoff/tia_core.toml` and `signoff/fourel.toml`, and prints `signoff/pending` (this is what CI runs) |

`make test` runs the tests alone: the model's stages and figures, and each bench's own measurement lines on stand-in circuits with known answers.

Sweeps too long for CI are make targets whose results are recorded in doc/, failures included. `JOBS=N` sets the cores they use.

| command | record | what it runs |
|---|---|---|
| `make crossings` | doc/crossings.md | every row's bench at ten crossings of process, supply, temperature and passives |
| `make ambient` | doc/crossings.md | the 5 µA ambient bench at the three corners and the crossings |
| `make ground` | doc/ground.md | bounce between the photodiode's anode and vss, and between the channel's and the chip's grounds |
| `make clock` | doc/clock.md | the DC output against clock duty cycle, edge time and frequency |
| `make headroom` | doc/headroom.md | saturation margin of every tail, mirror and output device at ss_cold and at full scale on the highest-gain crossing |
| `make model-records` | doc/model-records.md | the model's long records (`make curves` draws the datasheet's curves from them) |
| `make area` | the Area table above | the area estimate |

The PDK must be installed under `$PDK_ROOT` (sky130A), with ngspice and Magic on the path.
