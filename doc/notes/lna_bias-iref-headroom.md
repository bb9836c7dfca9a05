# Headroom of the iref pin

## Seen

blk_bias put the iref pin at 1.39 V at ss_cold (vcc 1.425 V) and 1.23 V at tt, so a PMOS mirror on vcc, the usual source of a receiver's reference current, would have had 35 mV to work in at ss_cold. The bench's ideal 100 uA source hid this.

## Cause

The pin is the reference npn's collector and also the gate of the NMOS beta helper, whose source drives vb_sink. The pin therefore sat one VBE plus one VGS above ground: 0.86 V plus 0.53 V at ss_cold.

## Fix

A PMOS source follower (40 um, 0.3 um, bulk on its source) now sits between the pin and the helper's gate, and a 54 kohm rhigh from vcc feeds it. It adds its own VGS back, so the pin sits near VBE plus 0.1 V. The helper became wider and shorter (80 um, 0.3 um) with a lighter pull-down (about 100 uA), which lowers its VGS and gives the follower's node 72 mV below vcc at ss_cold. blk_bias now feeds iref from a PMOS mirror of the kit on vcc (48 um, 1 um, 1:1), whose diode side takes the ideal 100 uA.

A first try with a small follower (2 um, 1 um) and a 27 kohm feed gave the follower too much VGS, so the pin fell to 0.57 V at tt and 0.09 V at ff_hot, below VBE, and the reference saturated. A first bench mirror of 8 um by 2 um needed 0.9 V of overdrive at ss_cold and delivered 98 uA less its drop, which cut the cascode current from 4.45 to 3.98 mA. Both were resized before the figures below.

`signoff sim signoff/uwb_lna.toml blk_bias blk_bias_step --corner C` with the bias extracted (2026-12-23) gives:

| Corner | Pin | vcc minus pin | Follower node below vcc | Delivered iref | vb_sink overshoot, worst of 2 fF, 1 pF, 10 pF |
|---|---|---|---|---|---|
| tt | 0.84 V | 0.66 V | 325 mV | 100.6 uA | 0.2% |
| ss_cold | 0.97 V | 0.46 V | 72 mV | 98.5 uA | 9.7% |
| ff_cold | 0.89 V | 0.68 V | 339 mV | 101.2 uA | 7.9% |

The rows iref_headroom (at least 0.25 V) and bias_startup (at most 250 ns) now hold the pin and the start-up at every corner.
