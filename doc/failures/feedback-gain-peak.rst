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

The chokes that now feed both stages' bases and the output match refitted for the capacitor
corners (failure notes 'Output-stage current falling under drive' and 'Output load across the
capacitor corners') lowered the peak further. Over the 36 points of ``sparam`` on commit ae39787
(extracted core) it lies at 17.9 to 20.0 GHz, up to 6.04 dB above the gain at 24.125 GHz (slow_cold,
0.5 nH, 100 pH), 27 points over 2 dB. The response at slow_hot with 0.35 nH and 50 pH is 15.7, 16.9
and 18.1 dB at 20 GHz on the old feed, with the chokes alone and with the refitted output match,
while the in-band gain moved from 14.0 to 14.6 and 14.8 dB. Two more attempts were made, each with
the same ``sparam`` runs at slow_cold and slow_hot with 0.5 nH and 100 pH:

6. ``match_inter``'s inductor to the output-stage bases at 400 and 560 pH instead of 485 pH. The
   peak stayed at 17.5 to 18.8 GHz with 4.4 to 6.1 dB of excess.
7. A 43 fF capacitor across the output-stage choke, so the choke resonates at 24 GHz and shunts the
   base below the band. The peak stayed at 18.0 to 18.6 GHz with 4.5 to 5.8 dB of excess.

Both rows stay on the open list with the figures of the CI run. The in-band gain itself holds every
locked row, and K, abs(Delta) and the base rows have margin at every corner, bond and lead.
