* op_scan: operating points at trim codes 8 to 23 with the replica off, each after a reset, on the solver options of pcomp
.include benches/rf_fixture.inc
* the options of pcomp
.options rshunt=1e12
.options method=trap noopiter
LB1 RFIN P1 {lbond}
RP1 P1 0 50
LB2 RFOUT P2 {lbond}
RP2 P2 0 50
.param cal=0
.control
let code = 8
while code < 24
  let b4 = floor(code/16)
  let b3 = floor((code - 16*b4)/8)
  let b2 = floor((code - 16*b4 - 8*b3)/4)
  let b1 = floor((code - 16*b4 - 8*b3 - 4*b2)/2)
  let b0 = code - 16*b4 - 8*b3 - 4*b2 - 2*b1
  set v4 = "$&b4"
  set v3 = "$&b3"
  set v2 = "$&b2"
  set v1 = "$&b1"
  set v0 = "$&b0"
  set c = "$&code"
  alterparam b4=$v4
  alterparam b3=$v3
  alterparam b2=$v2
  alterparam b1=$v1
  alterparam b0=$v0
  reset
  echo "op_scan: code $c"
  op
  echo "op_scan: code $c done"
  let code = code + 1
end
let codes_scanned = code - 8
print codes_scanned
.endc
.end
