# Drawn TIA core

The TIA core is drawn by layout/tia_core.tcl from the kit's Magic device generators (`make layout`, which writes build/gds/tia_core.gds). Every device is one generator call in a cell of its own, inside its own guard ring, and the script places the cells and draws the wiring. The core measures 81.6 um by 225.1 um (tia_core.area_um2 = 18374 from the lvs check).

![TIA core layout](../tia_core_layout.png)

## Floorplan

RF takes the left edge as six straight res_high_po strips 2.85 um wide and 217.9 um long in one ring. The outer two are dummies with both ends on the ring, and the inner four are joined at alternate ends into the 100 kOhm serpentine, with in and fb at the top. CF (four 22.2 um MIM units) stands at the top right with its bottom-plate strip facing RF, so fb reaches it in a short m4 run. Cc (three 29.3 um units) sits below CF, and Rz beside Cc.

The transistors lie in three rows under Cc.

| row | devices | arrangement |
|---|---|---|
| bias mirror | mb3, tail, m7 (nfet_01v8, l = 1) | 4 um fingers throughout, so the 1:4:16 ratio is one of finger counts |
| input pair | m1, m2 (nfet_01v8_lvt, 10/2 fingers) | dummy, A, B, B, A, dummy in two-finger units, the dummies tied to vss |
| pmos | mb1, mb2, m3 and m4, m6 (pfet_01v8_lvt) | m3 and m4 share one eight-finger device, drains in the order m3 m3 m4 m4 m4 m4 m3 m3 |

Every nmos ring is a p tap on vss and every pmos ring an n tap on vdd, each with an m1 rail along its bottom side. An nwell drawn over the whole pmos row joins the rings' wells. Rz has no ring of its own, and its body is the substrate that the other rings tie.

## Ports

| port | layer | place |
|---|---|---|
| in | m3 | vertical between RF and the capacitors |
| fb | m4 | at the top end of RF |
| out | m3 | vertical from m7 up to the bottom plates of Cc |
| vmid, ib | m3 | bottom edge |
| vdd | m1 | pmos row rail |
| vss | m1 | bias-mirror row rail |

## Extracted figures

Capacitance-only extraction (parasitics "c") adds 724 fF of wiring. Most of it is fringe between the MIM top plates and their bottom plates, which the cap_mim_m3_1 model (area only) does not hold: 0.18 pF across CF and 0.23 pF across Cc, 4.7 % and 4.4 % (a single CF unit extracted alone shows 44 fF of it). The Miller capacitor is therefore about 5.4 pF on the extraction, and the loop gain at 20 kHz is 0.4 to 0.6 dB below the schematic's.

| figure | bench and netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| transimpedance, core alone (dBOhm) | tia_core_ac, extracted | 99.98 | 98.31 | 101.64 |
| transimpedance, channel (dBOhm) | tia_ac, extracted | 99.98 | 98.31 | 101.64 |
| phase margin (deg) | tia_loop, extracted | 67.5 | 63.4 | 70.8 |
| loop gain at 20 kHz (dB) | tia_loop, extracted | 47.7 | 49.1 | 45.6 |
| second pole (MHz) | tia_ac, extracted | 15.4 | 18.7 | 13.3 |
| -3 dB bandwidth (kHz) | tia_core_ac, extracted | 514 | 709 | 370 |
| core supply current (uA) | tia_ac, extracted | 118.8 | 108.0 | 133.3 |

tia_core_ac drives vmid at 0.46 vdd from the bench and sinks 9.3 uA from ib. Its -3 dB bandwidth is 4 to 5 % below the schematic's (540, 747 and 388 kHz) because of the fringe across CF.

## Failures met while drawing

Cells placed ring on ring, to share the guard ring between neighbours, gave licon.2 spacing errors and Magic's "can't abut or partially overlap between subcells" wherever two rings of unequal height carried different contact arrays (Magic DRC of build/gds/tia_core.gds). The rings now stand 0.6 um apart and are joined by the m1 rails. Separate rings left gaps in the nwell (nwell.2a), hence the nwell over the pmos row.

The first LVS (`signoff run signoff/tia_core.toml --only drc,lvs,pex`) found the gate of one B unit and the gate of m6 floating. The m1 bar between the two B units stopped 0.165 um short of the second unit's gate bar, which is a legal m1 space, and the o1 track ended before the m3 jog down from the m6 gate. Both bars now overlap what they join.

## Benches that name devices

tia_noise read the thermal noise of xt.xrf1 to xt.xrf4 and xt.xrz by name, and tia_dev read @m.xt.xm1 and the noise of each device by name. The extracted netlist numbers its devices afresh, so with the layout key in the channel's configuration both decks stopped with an ngspice error. tia_noise now reads by name only the band-pass resistors, whose thermal noise it still checks. tia_dev now names no device. It runs the op-amp as a follower with vmid filtered off its input and reads the whole input noise at 20 kHz, on the extracted core under the project row tia_opamp_noise (18.8, 16.0 and 23.4 nV/rtHz at tt, ss_cold and ff_hot, against 80 nV/rtHz). The tia_noise deck with its two resistor loops removed, run by hand on the extracted core before that change, gave 0.715, 0.728 and 0.729 pA/rtHz at tt, ss_cold and ff_hot (schematic 0.715, 0.728 and 0.729).
