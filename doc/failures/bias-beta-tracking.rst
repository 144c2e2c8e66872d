Beta tracking of the bias mirror
================================

Without a base resistor on the mirror's reference device, the DAC current needed for 16 mA spread 1.39:1
over the corners, because the 1 kOhm feed to the 16 output bases drops a beta-dependent voltage that the
reference did not see. A 37 kOhm resistor in the reference base drops the same, and the needed current
now stays within 7% over the corners.

Both stages are now fed through chokes (failure note 'Output-stage current falling under drive'), so
no base current drops a voltage that the reference must copy, and its base resistor is 370 Ohm, kept
to isolate it from the ripple on the follower's output. The trim codes of the operating-point search
run from 12 (fast_cold) to 22 (slow_cold) at 0.35 nH and 50 pH (``sparam`` on commit ae39787),
against 14 to 25 before.
