# Comparator kickback onto held

## Seen
With the StrongARM gates wired straight to env and held, blk_comparator at tt read a threshold of 40 mV instead of 4 mV. The first compare lifted held by 78 mV and env by only 33 mV.

## Cause
held floats on its 2 pF, while env is driven through the detector's filter resistor. The same kick charge therefore decays on env within the decision time and stays on held, and the difference looks like an input of tens of millivolts.

## Fix
Each input now reaches its gate through an NMOS switch onto a 0.5 pF MIM. The switches open one gate delay after clk rises and two gate delays before the tail switch turns on, so both gates float on equal capacitance during the decision and the kick is common mode. The switches close only after a slow inverter (about 1.5 ns), once the reset has pulled cs down. By charge conservation held then returns to its level. blk_comparator now shows 1.2 to 2.3 mV of common-mode kick on both inputs, within 0.1 mV of each other, and under 0.01 mV left on held after a compare.
