# Calibration run time and accuracy

## Seen
The first calibrate_high deck (gear, reltol 1e-4, 4 ps steps, 560 ns) had not finished after 11 CPU minutes at tt, against the 4 minutes that a calibrate run may take. With reltol 2e-3 and a 10 ps step it finished in 5 minutes (88,192 time points). The gains of the eight codes then differed from the AC gains of rf_high at tt by up to 0.8 dB, and not by a constant offset.

## Cause
The run cost is the device load of about 140 PSP, VBIC and resistor models at every Newton iteration (36 of 43 seconds in a 100 ns profile), and the 8.2 GHz tone sets the number of time points. Gear integration damps a tone that has only 12 to 25 points a period, which lowered the amplitude. The trapezoidal rule keeps the amplitude but warps the frequency by (2/h)tan(wh/2), which at a 10 ps step moves the tone by 2.3% against a tank that steps by 7% a code, so the error depended on the code.

## Fix
The calibration decks use the trapezoidal rule with reltol 2e-3, abstol 1e-10 and vntol 1e-5, and a largest step of 6 ps at 8.2 GHz and 10 ps at 4.4 GHz, which holds the warping under 1%. The timeline was shortened to 490 ns (reset released at 10 ns, tone at 25 ns, tone_ready at 40 ns). calibrate_high at tt now takes 3 minutes 16 seconds of CPU for 82,382 time points, and calibrate_low 2 minutes 3 seconds. At tt that run reads codes 4 and 5 at 16.72 and 15.38 dB. A 160 ns scratch run of the same deck with gear, reltol 1e-4 and 3 ps steps read 16.78 and 15.50 dB, and the AC analysis of rf_high gives 16.86 and 15.62 dB.
