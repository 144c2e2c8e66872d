fT and gm of one npn13G2 unit against collector current
* Run from build/tables with the kit header in kit_header.spice.
.include kit_header.spice

* The base is fed from a current source because a fixed Vbe runs away
* thermally near 105 C with self-heating on. With the collector AC-shorted,
* ic for a 1 A AC base current is h21 itself.
ibase 0 base dc 1n ac 1
vcoll coll 0 dc 1.0
xq coll base 0 0 npn13G2 Nx=1

.control
foreach tc -40 27 105
  option temp=$tc
  foreach vce 0.7 1.0
    set curplot = new
    set table = $curplot
    let vbe = 0 * vector(220)
    let ic = 0 * vector(220)
    let ib = 0 * vector(220)
    let gm = 0 * vector(220)
    let h21 = 0 * vector(220)
    let npoints = 220
    alter vcoll dc = $vce

    * base current from 1 nA in 40 steps a decade, up to 8 mA of collector current
    let k = 0
    dowhile k < npoints
      let ibias = 1e-9 * 10^(k/40)
      alter ibase dc = ibias
      op
      set opplot = $curplot
      ac dec 1 1e6 10e9
      set acplot = $curplot

      * gm at 100 MHz, above the thermal corner; h21 at 10 GHz
      setplot $table
      let vbe[k] = {$opplot}.v(base)
      let ic[k] = -{$opplot}.vcoll#branch
      let ib[k] = ibias
      let gm[k] = -real({$acplot}.vcoll#branch[2] / {$acplot}.v(base)[2])
      let h21[k] = abs({$acplot}.vcoll#branch[4])
      destroy $acplot $opplot
      if ic[k] > 8e-3
        break
      end
      let k = k + 1
    end

    wrdata npn13g2_{$tc}_{$vce}.dat vbe ic ib gm h21
    destroy $table
  end
end
.endc
.end
