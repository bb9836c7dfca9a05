# Detector preamp: Miller load, then cascode clipping

## What was seen
The first preamp was a common-emitter npn13G2 (Nx=8, 800 uA from vb_sink) with a resistive load. In a scratch AC deck of the detector at tt, the tap lost 14.4 dB, because Cbc multiplied by the stage gain made the base look like about 180 fF, and the gain from the tank to the preamp output was only 3.8 dB.

A cascode (Nx=2) with its base at vcc removed the Miller load and gave 14 dB from the tank to the rectifier in the small-signal run. In the transient of blk_detector at tt, however, the rectifier input swung only 245 mV instead of 305 mV at the 70 mV tank swing, and a 1 dB step of the tank moved it by 0.52 dB. The slope was 19 mV/dB at tt and 12.9 mV/dB at ss_hot, below the 15 mV/dB that the calibration needs.

## Cause
With the cascode base at vcc, the cascode emitter sits one VBE below vcc, so the load drop plus the output swing must fit in one VBE minus the saturation voltage. At 800 uA and 666 ohm the output troughs reached the cascode's emitter and the stage clipped. At 125 C the VBE is lower still, so no cascode load can give the needed gain at the needed swing.

## Fix
The cascode was removed. The preamp is now a single npn13G2 Nx=1, whose Cbc is small enough that its Miller load costs about 3.5 dB at the tap. Its emitter is held at about 0.26 V by an Nx=8 sink on vb_sink and a 3.75 pF bypass MIM, and its base is fed from vb_det through 10 kohm. The sink fixes the current at 800 uA with or without the tone, and the collector can swing from vcc down to about 0.5 V. In blk_detector at tt the slope is now 28 mV/dB. A copy of the blk_detector deck with the tank swing lowered to 53 mV gave 19.4 mV/dB at ss_hot and 20.2 mV/dB at ff_hot.
