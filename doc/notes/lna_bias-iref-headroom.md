# Headroom of the iref pin

## Seen

blk_bias put the iref pin at 1.39 V at ss_cold (vcc 1.425 V) and 1.23 V at tt, so a PMOS mirror on vcc, the usual source of a receiver's reference current, would have had 35 mV to work in at ss_cold. The bench's ideal 100 uA source hid this.

## Cause

The pin is the reference npn's collector and also the gate of the NMOS beta helper, whose source drives vb_sink. The pin therefore sat one VBE plus one VGS above ground: 0.86 V plus 0.53 V at ss_cold.

## Fix

A PMOS source follower (40 um, 0.3 um) now sits between the pin and the helper's gate, and a 54 kohm rhigh from vcc feeds it. It adds its own VGS back, so the pin sits within 0.15 V of VBE. The helper became wider and shorter (80 um, 0.3 um) with a lighter pull-down (about 100 uA), which lowers its VGS and gives the follower's node 72 mV below vcc at ss_cold. blk_bias now feeds iref from a PMOS mirror of the kit on vcc (48 um, 1 um, 1:1), whose diode side takes the ideal 100 uA.

The follower's well was first on its own source, which keeps the pin about 0.1 V above VBE at every corner. With that well, the operating point of the whole IP did not converge: calibrate_high at tt on the drawn blocks, and on the schematics, failed dynamic gmin stepping, true gmin stepping and source stepping alike (2026-12-23), while the rf benches reached it only through gmin stepping. With the well on vcc the operating point converges by dynamic gmin stepping as before the change. The body effect then lowers the pin to 0.14 V under vb_sink at ff_hot, a forward bias that leaves the reference's base-collector junction carrying nothing measurable.

A first try with a small follower (2 um, 1 um) and a 27 kohm feed gave the follower too much VGS, so the pin fell to 0.57 V at tt and 0.09 V at ff_hot, below VBE, and the reference saturated. A first bench mirror of 8 um by 2 um needed 0.9 V of overdrive at ss_cold and delivered 98 uA less its drop, which cut the cascode current from 4.45 to 3.98 mA. Both were resized before the figures below.

`signoff sim signoff/uwb_lna.toml blk_bias blk_bias_step --corner C` with every RF block extracted (2026-12-23) gives:

| Corner | Pin | vb_sink | vcc minus pin | Follower node below vcc | Delivered iref | vb_sink overshoot, worst of 2 fF, 1 pF, 10 pF |
|---|---|---|---|---|---|---|
| tt | 0.78 V | 0.79 V | 0.72 V | 325 mV | 101.0 uA | 0% |
| ss_cold | 0.96 V | 0.86 V | 0.47 V | 72 mV | 98.6 uA | 6.2% |
| ss_hot | 0.69 V | 0.70 V | 0.74 V | 365 mV | 100.8 uA | 0% |
| ff_cold | 0.84 V | 0.85 V | 0.74 V | 339 mV | 101.6 uA | 3.8% |
| ff_hot | 0.55 V | 0.68 V | 1.03 V | 655 mV | 102.7 uA | 0% |

The rows iref_headroom (at least 0.25 V) and bias_startup (at most 250 ns) now hold the pin and the start-up at every corner.
