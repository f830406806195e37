# Brown-out detector failures

Every figure below comes from the schematic, in the field_loss testbench at 0.85 V per side and heavy = 1, run by `signoff sim` with `--corner CORNER --at amp=0.85 --at heavy=1`, either on signoff/gratwin.toml or on a work-folder configuration that names a candidate POR. The attempt records for the field_loss row give the full tables.

## 1 Testbench start tripped the detector

The first field_loss testbench started settled at full load, as the heavy testbench does, with VRECT at 1.40 V and VOUT at 1.2 V as initial conditions and the 1 mA load already on. The operating point left the LDO's gate inconsistent with the load, so VOUT fell to 1.03 V within 100 ns. The detector asserted reset, the IP fell back to the light range, and VRECT collapsed under the load before the field loss (tt and ss_cold, the testbench's error for a run not released before the loss). The testbench now starts settled with no load and ramps the 1 mA in from 0.5 us with the tag's 1 us edges, which is a legal step, and the field falls at 4 us.

## 2 First stage resting at the rail

The first detector, a five-transistor stage followed by a 2 um by 1 um PMOS common-source stage, tripped about 70 ns after VOUT crossed 1.12 V at ss_cold and gave 1.050 V (1.048 V at tt). Its first-stage output rested at VRECT and had to fall by 0.6 V into about 20 fF, mostly the second stage's gate, before anything switched. The tap was also 9/14 of VOUT, which passes only 0.64 of VOUT's slope to the comparator.

## 3 Slow mirror in a symmetric comparator

A symmetric comparator with one high-impedance output gave 1.0666, 1.0833 and 1.0616 V at tt, ss_cold and ff_hot (commit e88ded6). Doubling its output mirrors made ss_cold worse (1.0495 V), because the tap side's mirror turns off through its own falling current and the larger mirror has more capacitance to discharge. It also drew 2.3 uA and took the POR to 4.6 uA with IBP, over its budget.

## 4 Second stage leaking hot

The committed single first stage drives a small PMOS whose gate rests within 50 mV of VRECT. With a pfet_01v8_lvt of 0.35 um length, that device leaked more at ff and 85 C than its 125 nA or 250 nA sink, so the detector read a brown-out at the operating point and asserted reset before the load came in (ff_hot, the testbench's error). At 1 um length it holds (1.0643 V at ff_hot). A standard-threshold device of 0.35 um length gave 1.0486 V, because bo_m must then fall further.

## 5 Fall rate of VOUT

The design assumed that VOUT falls at 1 V/us, the 1 mA load on 1 nF. As the field collapses, the latched bridge returns 1.5 to 4 mA from VRECT into the coil for about 70 ns, so VRECT and VOUT fall at 2.5 to 2.8 V/us through 1.12 V (tt, doubler output current from 4.02 to 4.09 us). Each nanosecond of the detector's response then costs about 2.7 mV. This is why the field_loss row stays unmet with a detector that responds in 15 to 40 ns.
