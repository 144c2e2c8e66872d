* trim search: the SAR's five decisions, each on an operating point at the trial code
* During the decisions a code line is moved by alter on its source, which keeps the parsed circuit:
* alterparam takes effect only through a reset, and a reset parses the whole deck again, 0.3 to 0.7 s
* each time. The parameter is moved as well, so that the resets after the decisions keep the code.
* After each operating point the code on the lines is read back against the trial code, kept in the
* string trial, and a run where alter did not reach a line ends with an error.
op
* the logic high of the code lines, from the reset code's top bit (the trim reads c4l..c0l, so every
* deck saves them), and a run that cannot read it ends with an error rather than a wrong code
let vlogic = 0
let vlogic = v(c4l)
if vlogic < 0.6
  echo "trim search: code line c4l reads under 0.6 V at the reset code"
  quit 1
end
set vlogic = "$&vlogic"
set trial = 16
let lines = 16*(v(c4l) gt 0.6) + 8*(v(c3l) gt 0.6) + 4*(v(c2l) gt 0.6) + 2*(v(c1l) gt 0.6) + (v(c0l) gt 0.6)
if lines ne $trial
  echo "trim search: the code lines read $&lines at trial code $trial"
  quit 1
end
if v(xdut.repc) lt v(iref)
  alterparam b4=0
  alter @vc4[dc] = 0
  let code = $trial - 16
  set trial = "$&code"
end
alterparam b3=1
alter @vc3[dc] = $vlogic
let code = $trial + 8
set trial = "$&code"
op
let lines = 16*(v(c4l) gt 0.6) + 8*(v(c3l) gt 0.6) + 4*(v(c2l) gt 0.6) + 2*(v(c1l) gt 0.6) + (v(c0l) gt 0.6)
if lines ne $trial
  echo "trim search: the code lines read $&lines at trial code $trial"
  quit 1
end
if v(xdut.repc) lt v(iref)
  alterparam b3=0
  alter @vc3[dc] = 0
  let code = $trial - 8
  set trial = "$&code"
end
alterparam b2=1
alter @vc2[dc] = $vlogic
let code = $trial + 4
set trial = "$&code"
op
let lines = 16*(v(c4l) gt 0.6) + 8*(v(c3l) gt 0.6) + 4*(v(c2l) gt 0.6) + 2*(v(c1l) gt 0.6) + (v(c0l) gt 0.6)
if lines ne $trial
  echo "trim search: the code lines read $&lines at trial code $trial"
  quit 1
end
if v(xdut.repc) lt v(iref)
  alterparam b2=0
  alter @vc2[dc] = 0
  let code = $trial - 4
  set trial = "$&code"
end
alterparam b1=1
alter @vc1[dc] = $vlogic
let code = $trial + 2
set trial = "$&code"
op
let lines = 16*(v(c4l) gt 0.6) + 8*(v(c3l) gt 0.6) + 4*(v(c2l) gt 0.6) + 2*(v(c1l) gt 0.6) + (v(c0l) gt 0.6)
if lines ne $trial
  echo "trim search: the code lines read $&lines at trial code $trial"
  quit 1
end
if v(xdut.repc) lt v(iref)
  alterparam b1=0
  alter @vc1[dc] = 0
  let code = $trial - 2
  set trial = "$&code"
end
alterparam b0=1
alter @vc0[dc] = $vlogic
let code = $trial + 1
set trial = "$&code"
op
let lines = 16*(v(c4l) gt 0.6) + 8*(v(c3l) gt 0.6) + 4*(v(c2l) gt 0.6) + 2*(v(c1l) gt 0.6) + (v(c0l) gt 0.6)
if lines ne $trial
  echo "trim search: the code lines read $&lines at trial code $trial"
  quit 1
end
if v(xdut.repc) lt v(iref)
  alterparam b0=0
  alter @vc0[dc] = 0
  let code = $trial - 1
  set trial = "$&code"
end

* The code found, moved by the deck's trim offset (read at the last decision's operating point),
* goes onto the lines by alter with the alterparams in step, and the replica and comparator go off.
let moved = $trial + v(offn)
let bit4 = floor(moved/16)
let bit3 = floor((moved - 16*bit4)/8)
let bit2 = floor((moved - 16*bit4 - 8*bit3)/4)
let bit1 = floor((moved - 16*bit4 - 8*bit3 - 4*bit2)/2)
let bit0 = moved - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
set trim_set = "$&moved"
set value4 = "$&bit4"
set value3 = "$&bit3"
set value2 = "$&bit2"
set value1 = "$&bit1"
set value0 = "$&bit0"
alterparam b4=$value4
alterparam b3=$value3
alterparam b2=$value2
alterparam b1=$value1
alterparam b0=$value0
alterparam cal=0
let line4 = bit4*$vlogic
let line3 = bit3*$vlogic
let line2 = bit2*$vlogic
let line1 = bit1*$vlogic
let line0 = bit0*$vlogic
set line4 = "$&line4"
alter @vc4[dc] = $line4
set line3 = "$&line3"
alter @vc3[dc] = $line3
set line2 = "$&line2"
alter @vc2[dc] = $line2
set line1 = "$&line1"
alter @vc1[dc] = $line1
set line0 = "$&line0"
alter @vc0[dc] = $line0
alter @vcal[dc] = 0

* A deck that sets trim_in_next takes the code into its next analysis as it stands, and reports it
* from that analysis's operating point (trim_report.inc). Any other deck goes on from a circuit parsed
* again at that code, so that what it runs next starts from the state that it had before the decisions
* used alter (the model's temperature deck lost its operating point at -25 C at tt without this reset).
if $?trim_in_next
  echo "trim search: code $trim_set set, to be reported from the next analysis"
else
  reset
  op
  .include benches/trim_report.inc
end
