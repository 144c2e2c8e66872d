Trim temperature of the model's held-code runs
==============================================

The model's temperature deck and the held-code sweeps set ``option temp=27`` and then searched for the
trim code. Every ``reset`` of the search takes the temperature back to the last ``.temp`` card, which is
the corner's own, so away from tt the "27 C trim" was a trim at the corner's temperature. At slow_cold
it gave code 25, the corner's own code, where a trim at 27 C gives 22 on the same circuit. The model's
held-code figures and gain drift at slow_cold, slow_hot and fast_cold stood on that code, while tt was
right.

The decks now set 27 C by a ``.temp`` card after the corner's own and leave it only after the search,
as the ``held`` bench does. The trim one step up from the corner's own code, which needs the corner's
temperature, moved into the stage deck.
