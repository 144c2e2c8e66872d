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
let iq_vcco_ma = -1000*i(vvcco)
print trim_code iq_vcco_ma
