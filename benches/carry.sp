carry: largest trim step at the major carries
* ---------------------------------------------------------------------------
* carry.sp  largest trim step at the major carries
* ---------------------------------------------------------------------------

* The arrays are judged from their schematics on lines of their own.
.include build/netlist/trim_latch.spice
.include build/netlist/trim_bit.spice
.include spice/trim_array.sp

* ---------------------------------------------------------------------------
* Gate lines
* ---------------------------------------------------------------------------

.include benches/array_lines.inc

* ---------------------------------------------------------------------------
* Arrays on the charging node, pins from sources
* ---------------------------------------------------------------------------

vcn cn 0 {vcn_trip}
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
vp5 p5 0 0
vp6 p6 0 0
vp7 p7 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 {vdd}
xptat vdd 0 vglp cn vdd vdd p0 p1 p2 p3 p4 p5 p6 p7 trim_array
xctat vdd 0 vglc cn vdd vdd c0 c1 c2 c3 c4 c5 c6 c7 trim_array

.option gmin=1e-15

* ---------------------------------------------------------------------------
* Steps 63 to 64 and 127 to 128 of each array
* ---------------------------------------------------------------------------

* Every code of a sample is solved in this one run, so both sides of a step
* carry the same mismatch draw. The step is taken against the current at
* the default code 128 on both arrays.
.control
op
let tmp = v(vdd)
set vsup = "$&tmp"
let tmp = i(vcn)
set idef = "$&tmp"
set worst = 0

foreach array p c
  foreach top 6 7
    foreach bit 0 1 2 3 4 5 6 7
      if $bit < $top
        alter v$array$bit dc = $vsup
      else
        alter v$array$bit dc = 0
      end
    end
    destroy all
    op
    let tmp = i(vcn)
    set below = "$&tmp"

    foreach bit 0 1 2 3 4 5 6 7
      if $bit = $top
        alter v$array$bit dc = $vsup
      else
        alter v$array$bit dc = 0
      end
    end
    destroy all
    op
    let step = 100 * abs(i(vcn) - $below) / $idef
    echo "step_$array$top = $&step"
    if step > $worst
      set worst = "$&step"
    end
  end

  foreach bit 0 1 2 3 4 5 6
    alter v$array$bit dc = 0
  end
  alter v{$array}7 dc = $vsup
end

echo "carry_step_pct = $worst"
.endc

.end
