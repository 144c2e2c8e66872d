* trim search: the SAR's five decisions, each on an operating point at the trial code
op
if v(xdut.repc) lt v(iref)
  alterparam b4=0
end
alterparam b3=1
reset
op
if v(xdut.repc) lt v(iref)
  alterparam b3=0
end
alterparam b2=1
reset
op
if v(xdut.repc) lt v(iref)
  alterparam b2=0
end
alterparam b1=1
reset
op
if v(xdut.repc) lt v(iref)
  alterparam b1=0
end
alterparam b0=1
reset
op
if v(xdut.repc) lt v(iref)
  alterparam b0=0
end

* final code with the replica and comparator off
alterparam cal=0
reset
op
let trim_code = 16*(v(c4l) gt 0.6) + 8*(v(c3l) gt 0.6) + 4*(v(c2l) gt 0.6) + 2*(v(c1l) gt 0.6) + (v(c0l) gt 0.6)
if v(offn) ne 0
  let moved = trim_code + v(offn)
  let bit4 = floor(moved/16)
  let bit3 = floor((moved - 16*bit4)/8)
  let bit2 = floor((moved - 16*bit4 - 8*bit3)/4)
  let bit1 = floor((moved - 16*bit4 - 8*bit3 - 4*bit2)/2)
  let bit0 = moved - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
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
  reset
  op
  let trim_code = 16*(v(c4l) gt 0.6) + 8*(v(c3l) gt 0.6) + 4*(v(c2l) gt 0.6) + 2*(v(c1l) gt 0.6) + (v(c0l) gt 0.6)
end
let iq_vcco_ma = -1000*i(vvcco)
print trim_code iq_vcco_ma
