* core_ratio: mirror and pair current ratios of gb_core
* ------------------------------------------------------------------------------
* core_ratio.sp   Branch current ratios of the core with held nodes
* ------------------------------------------------------------------------------
.include ../cells/gb_core.spice

vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Mirror copy
* ------------------------------------------------------------------------------
* The pair is off, so each held drain takes its own main's current only.
xmirror vdd 0 0 mgn mda mvg mcp 0 gb_core
vmgn   mgn 0 0
vmcp   mcp 0 {vdd - 1.15}
vmda   mda 0 {vdd - 1.27}
vmvg   mvg 0 {vdd - 1.27}

* ------------------------------------------------------------------------------
* Pair copy
* ------------------------------------------------------------------------------
* vcp at vdd turns the cascodes off, so the held drains carry the pair alone.
xpair  vdd 0 0 pgn pda pvg vdd pvr gb_core
vpgn   pgn 0 0.45
vpda   pda 0 0.48
vpvg   pvg 0 0.48
vmeter pvr 0 0

.control
set num_threads=1
op

* currents into the held nodes
let main_a = i(vmda)
let main_b = i(vmvg)
let m1 = -i(vpda)
let m2 = i(vmeter)
echo "main A: $&main_a A, main B: $&main_b A"
echo "M1: $&m1 A, M2: $&m2 A"

if main_a < 1e-8 or main_b < 1e-8
  echo "mirror branches do not conduct: no ratio"
  quit 1
end
if m1 < 1e-10 or m2 < 1e-10
  echo "pair does not conduct: no ratio"
  quit 1
end

let mirror_ratio = main_a / main_b
let pair_ratio = m2 / m1
echo "mirror_ratio = $&mirror_ratio"
echo "pair_ratio = $&pair_ratio"
.endc
.end
