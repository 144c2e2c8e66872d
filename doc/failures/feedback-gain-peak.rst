Gain peak below the band with feedback
======================================

The feedback that holds the path stable on a real ground flattens its response, so the highest gain
no longer sits where the matches resonate. It falls where the HBTs' own roll-off meets the
feedback's, which moves with fT and with the bond wire. At slow_cold with 0.5 nH the gain peaks at
19.2 to 19.6 GHz, 3.0 to 3.4 dB above its value at 24.125 GHz, while at fast_cold with 0.2 nH it
peaks at 23.7 to 24.6 GHz within 0.03 dB of it. So the project's rows ``gain_peak_frequency`` (22 to
26.5 GHz) and ``gain_peak_excess`` (at most 2 dB), written for the narrow-band path of the third
review, are missed at the slow corners.

What was tried, each as AC runs of the ``sparam`` fixture at the corners' trim codes:

1. The input DC block from 0.3 to 0.66 pF. The peak at slow_cold with 0.5 nH stayed at 20 GHz.
2. The interstage damping from 260 Ohm to 1.2 kOhm. No change of the peak, less drive current.
3. The capacitor across the driver's feedback resistor from 8 to 25 fF. 8 fF brought the excess to
   2.0 dB but turned the nodal loop at the output-stage base negative at fast_cold (failure note
   'Negative resistance behind the output-stage base'). 25 fF is kept.
4. An inductor of 1.5 or 2.2 nH in series with the feedback resistor, to lift the gain near 26 GHz.
   The in-band feedback was lost, the gain rose by 5 to 10 dB and K fell to 0.8.
5. A Nelder-Mead search over the interstage, the input match and the feedback values against peak
   frequency, excess, S11, K, the nodal loop and the driver's current swing. Its best point left the
   peak at 20 GHz with 2.3 dB of excess at slow_cold with 0.5 nH.

Both rows stay on the open list with the figures of the CI run. The in-band gain itself holds every
locked row, and K, abs(Delta) and the base rows have margin at every corner, bond and lead.
