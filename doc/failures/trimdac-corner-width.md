# Trim DAC: bits drawn as one wide device were not monotonic at ff_hot

Each bit was first one multi-finger device, 2^(k+1) fingers of the 0.42 um unit. At tt the code deck read a DNL of 0.06 LSB, but at ff_hot the DNL was 0.45 LSB, the half unit was 0.57 LSB, and the code 127 to 128 step was 0.55 LSB. Over the 1024 levels one step was negative (-0.023 LSB), so the DAC was not monotonic there.

Every bit that was on added about 0.07 LSB, whatever its weight. The kit scales the corner shift of the threshold voltage by the instance's total width and area (the terms in 7/w and 56/(w l) of its delvto), and with ngbehavior=hsa the width of a multi-finger instance is the sum of its fingers. A single 0.42 um finger therefore shifts more at ff than a 256-finger bit, and each instance carries its own offset. At ff_hot a lone unit conducted 6.61 nA, two fingers 6.13 nA a finger and 128 fingers 5.68 nA a finger, all at the same bias.

## Fix

Every bit and every master is now one unit device (W 0.42 um) with m and mult set to its unit count. ngspice multiplies a kit device by m, and the kit scales the mismatch draw by mult, so each bit carries the unit's corner shift and the right spread. With the units as separate instances the code deck ran 16 times slower, which is why m is used. The half unit at ff_hot then matched a unit of bit 6 to 0.02 %.
