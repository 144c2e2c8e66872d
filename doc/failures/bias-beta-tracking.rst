Beta tracking of the bias mirror
================================

Without a base resistor on the mirror's reference device, the DAC current needed for 16 mA spread 1.39:1
over the corners, because the 1 kOhm feed to the 16 output bases drops a beta-dependent voltage that the
reference did not see. A 37 kOhm resistor in the reference base drops the same, and the needed current
now stays within 7% over the corners.
