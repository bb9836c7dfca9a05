# Buffer and bias noise at the band edges

## Seen

At ss_hot the worst NF over the codes within 1 dB of the best was 5.7 dB in the high band and 6.3 dB in the low band, against the specification's 5 dB. The worst points were the band edges (5.6 GHz in the low band, 10.4 GHz in the high band), where the tank has rolled off and S21 is only 3 to 7 dB. These runs used the rf_low and rf_high decks in a scratch copy, with a 30 fF kit MIM standing in for the detector's tank load.

## Cause

A noise summary from `.noise` at 5.6 GHz showed that more than half of the amplifier's own noise came after the tank. The 33 ohm base stopper of the emitter follower was the largest single source (22%), since its noise reaches rf_out almost unscaled. Next came the follower itself (a single Nx=10) and the buffer sink. The sink's noise was mostly not its own shot noise but noise on vb_sink: the reference device and the Q1 base feed resistor drove the node, whose only decoupling was a 0.6 pF MIM.

## Fix

- The base stopper is now about 9 ohm (rppd w=20u l=0.4u). mu stays above 1 from 0.1 to 20 GHz at every corner.
- The follower is two Nx=10 instances, which halves its base resistance.
- vb_sink carries a 5.4 pF MIM inside lna_bias, so the reference noise is shorted at RF.

With these changes and the retuned input ladder, rf_high and rf_low at ss_hot give a worst NF of 3.9 and 3.8 dB.
