# held above env at ff_hot after the first window

## Seen
In blk_comparator at ff_hot with env at 0.25 V, held sat 2.9 mV above env after the first sample window and crept up by another 2 mV over the 80 compares of the segment, so no compare won during the 8 mV ramp. The same testbench on the netlists with the narrower switches had shown 1.4 mV and 1.1 mV. The run was `signoff sim signoff/uwb_lna.toml blk_comparator --corner ff_hot` on 2026-12-23, before the changes below.

## Cause
The two figures have different sources.

The step comes from the comparator's input switches. As they close at the end of a compare, they pull electrons from env and held into their channels and lift both by about 3.5 mV at ff_hot and 0.25 V (a scratch run of the same testbench that saved the gate and input nodes). env recovers through its filter resistor with a time constant of about 5 ns while the hold switch is closed. The old testbench compared every 20 ns through the sample window, so its window closed only 1 ns after the switches of the last compare had closed, and held kept the lift. The 10 um switches carry 2.5 times the channel charge of the 4 um ones, which is why the step grew when they were widened. In the search a window always closes 20 ns after the compare that started it (two cycles of SAMPLE), so the lift has decayed to under 0.1 mV there.

The creep is gate leakage onto held, and it does not depend on the compares. In scratch runs at ff_hot with env at 0.25 V and held floating, held rose by 25.6 uV every 20 ns (1.3 mV/us) with the comparator connected and no compare at all, and by 25.1 uV with compares. The sample-and-hold alone gave 21.8 uV, and 6.0 uV without its held-side NMOS dummy. With the comparator's input switches at 4 um instead of 10 um, 3 uV less. The dummy (14 um) and the switch (10 um) keep their gates at vdd_logic while they touch held, and the dummy alone passes about 2 nA into it. Both devices grew with the widening.

## Fix
blk_sample_hold and blk_comparator now close no sample window sooner after a compare than the search does, and blk_comparator no longer compares inside a window. Its first compare comes 25 ns after a window, as the first compare after a sample comes in the search.

The gate leakage has not been removed. The dummy must stay on through the hold to keep the charge it took from the switch, and a thick-oxide dummy would not track the thin-oxide switch's channel charge over the corners. Its effect is bounded by the hold time instead. The longest hold in a search is from code 4's sample to the last compare without a win, which is seven codes of three cycles each (210 ns). blk_sample_hold reads the droop at 0.15 V, where the leakage is largest, as droop_floor_mv over 400 ns. At ff_hot it reads 0.74 mV, which is 0.39 mV over 210 ns, and with the 0.15 mV pedestal at that level this is 0.54 mV against the 0.5 mV budget. At ff_cold the same figure is 0.21 mV, so most of the leakage at ff_hot is thermal. In scratch runs of the sample-and-hold alone at ff_hot and 0.15 V, removing the transmission gate's PMOS and its dummies cut the leakage by 16%, and removing the held-side NMOS dummy cut it by 56%. The PMOS conducts only above about 0.55 V at ss_cold, so it does little inside the env range and is the first candidate to remove.

With the new testbenches, blk_comparator finds a win at every level from 0.15 V to 0.50 V at ff_hot and at every other corner.

## Runs
`signoff sim signoff/uwb_lna.toml blk_comparator --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0` and `signoff sim signoff/uwb_lna.toml blk_sample_hold --corner CORNER` for each corner, 2026-12-23, on the netlists as committed with this note.

| Corner | Pedestal at 0.50, 0.47, 0.25, 0.15 V (mV) | Droop at 0.15 V over 400 ns (mV) | Worst pedestal plus droop (mV) |
|---|---|---|---|
| tt | -0.01, -0.04, -0.08, -0.11 | 0.01 | 0.15 |
| ss_hot | 0.04, 0.09, -0.03, -0.07 | -0.01 | 0.11 |
| ss_cold | 0.08, 0.36, -0.03, -0.07 | -0.04 | 0.37 |
| ff_hot | -0.07, -0.10, -0.13, -0.15 | 0.74 | 0.89 |
| ff_cold | -0.07, -0.10, -0.14, -0.17 | 0.21 | 0.38 |

The 0.36 mV at ss_cold and 0.47 V is the tracking error after a 30 mV step in a 20 ns window (0.30 mV), as before.
