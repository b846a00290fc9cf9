# Fourel

Fourel is an optical lock-in receiver channel for SKY130 with 1.8 V devices. It recovers a photodiode current modulated at 20 kHz by synchronous detection. A transimpedance amplifier converts the current to a voltage, a band-pass filter removes ambient light and out-of-band interference, a switching demodulator driven by the reference clock folds the carrier down to DC, and a low-pass output stage averages the result. A photocurrent of 100 nA peak in phase with the reference gives 127.3 mV above the mid-rail reference `vmid`, and full scale is 500 nA peak. Every circuit is hand-written SPICE on the kit's devices.

```
 iin ──►[ TIA  ]──vt──►[ BPF   ]──vb──►[ demodulator      ]──vd──►[ LPF  ]──► out
  PD    100 kΩ          −10 at          ±1, selected by clk         −2 at DC
 20 pF  +1 to vmid      20 kHz          (inverter + selector)       500 Hz
        [ bias: constant-gm reference, start-up, vmid divider and buffer ]──► vmid, bias currents
```

## Results

Every figure below comes from one run of `signoff run signoff/fourel.toml` on the schematic netlists (no block is drawn yet), and each row names the bench that made it. An empty cell is a corner that the row does not bind. Corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, low passives) and ff_hot (ff, 1.98 V, 125 °C, high passives).

| row | limit | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| transimpedance | 98 to 102 dBΩ | tia_ac | 99.98 | 98.31 | 101.64 |
| input_noise | ≤ 1.5 pA/√Hz | tia_noise | 0.74 | 0.77 | 0.74 |
| tia_phase_margin | ≥ 55° | tia_loop | 68.7 | 65.0 | 71.9 |
| dc_output | ±3.5 dB | channel | +0.29 | −2.18 | −1.11 |
| dc_output_typical | ±1 dB at tt | channel | +0.29 |  |  |
| supply_ripple | ≤ 1 nA | ripple | 0.34 | 0.41 | 0.42 |
| supply_current | ≤ 500 µA at tt | channel | 317 |  |  |
| full_scale | ±2 % | fullscale | 0.02 | 0.20 | 0.15 |
| bpf_phase_margin | ≥ 45° | loops | 103.6 | 107.7 | 100.8 |
| demod_phase_margin | ≥ 45° | loops | 100.3 | 98.2 | 103.6 |
| lpf_phase_margin | ≥ 45° | loops | 82.2 | 78.5 | 87.5 |
| vmid_phase_margin | ≥ 45° | loops | 57.6 | 54.0 | 63.0 |
| startup | ≤ 20 µs | startup | 0.96 | 4.03 | 1.69 |
| vmid_adc_load (own row) | ≤ 1 nA | vmid_kick | 0.64 | 0.36 | 0.89 |
| model_agreement | ≤ 5 % at tt | model | not built |  |  |
| dynamic_reserve (stretch) | ≤ 1 % | model | not built |  |  |
| reserve_transistors (own stretch row) | ±1 % | reserve | −0.08 | +0.29 | −2.12 (missed) |
| output_offset (stretch) | ±5 nA at 3σ | offset, 30 samples at tt | −26.6 to +23.6 (missed) |  |  |

Rows not built, and rows missed at some corner, stand in `signoff/pending` with their best figure.

## Blocks

| cell | file | contents |
|---|---|---|
| bias_core | cells/bias_core.spice | beta multiplier with a res_high_po source resistor, start-up, five current sinks, vmid divider with a 480 Hz filter |
| opamp | cells/opamp.spice | two-stage Miller op-amp, nfet_01v8_lvt input pair, used by the vmid buffer, band-pass, inverter and low-pass |
| tia_core | cells/tia_core.spice | TIA op-amp, RF of 100 kΩ (res_high_po, 2.85 µm wide) and CF of 4 pF (four MIM units) |
| demod_sw | cells/demod_sw.spice | non-overlapping clock driver and two lvt transmission gates |
| bias | cells/bias.spice | bias_core and the vmid follower |
| bpf | cells/bpf.spice | inverting multiple-feedback band-pass, 18 kHz, Q 0.78, centre gain 10.7 |
| demod | cells/demod.spice | unity inverter and demod_sw |
| lpf | cells/lpf.spice | inverting multiple-feedback low-pass, gain −2, 500 Hz, Q 0.71 |
| fourel | cells/fourel.spice | the channel, ports `iin clk out vmid vdd vss` |

Every feedback amplifier brings out its op-amp output and the far end of its feedback network as two ports, which the level above joins. The loop benches break that joint with a Tian probe. The design review and its cover are in doc/design_review.rst, and design failures met on the way are in doc/notes/.

## Use

The output is read against `vmid`. The ADC may sample `vmid` with up to 10 pF once per reference period (bench `vmid_kick`). The reference clock must be high while the modulated light is on.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's locked rows in `signoff/fourel.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row not yet met with its best figure and each part not yet built.

Two commands do the whole set-up on a fresh machine:

| command | what it does |
|---|---|
| `make sim` | installs what is missing, then simulates the channel at tt and prints its DC output error and supply current |
| `make check` | installs what is missing, runs `signoff run signoff/fourel.toml` whole and prints `signoff/pending` (this is what CI runs) |

The PDK must be installed under `$PDK_ROOT` (sky130A), with ngspice on the path.
