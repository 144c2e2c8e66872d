* trim report: the code on the lines and the output stage's current at the operating point in hand,
* which must be the code that the trim search set (trim_set); a run that reads another ends with an error
let trim_code = 16*(v(c4l) gt 0.6) + 8*(v(c3l) gt 0.6) + 4*(v(c2l) gt 0.6) + 2*(v(c1l) gt 0.6) + (v(c0l) gt 0.6)
if trim_code ne $trim_set
  echo "trim report: the code lines read $&trim_code where the trim search set $trim_set"
  quit 1
end
let iq_vcco_ma = -1000*i(vvcco)
print trim_code iq_vcco_ma
