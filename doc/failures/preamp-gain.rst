Preamplifier gain and offset
============================

A 20u/1u sg13_hv input pair at 36 uA gave a preamplifier gain of only 3.1, and a 60u/1u pair left an
offset sigma of 2.4 mV. A 120u/2u pair with 13 kOhm loads gives a gain of 5.8 to 8 over the corners and
an offset sigma of about 0.7 mV (8 samples).
