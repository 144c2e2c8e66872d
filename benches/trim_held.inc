* trim search at 27 C, which the deck sets by .temp, then the code held at its temperature held_temp
.include benches/trim_search.inc
let code_27 = trim_code
print code_27
option temp=$&held_temp
op
let iq_ma = -1000*i(vvcco)
echo held at $&held_temp C: output-stage current $&iq_ma mA
