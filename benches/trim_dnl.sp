* trim_dnl: gb_rdeg over its 64 trim codes at 1 uA
* ------------------------------------------------------------------------------
* trim_dnl.sp   Step linearity of the trimmed degeneration resistor
* ------------------------------------------------------------------------------
.include ../cells/gb_rdeg.spice

vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Resistor under test
* ------------------------------------------------------------------------------
irdeg  vdd rtop 1u
xdut   rtop 0 vdd trim0 trim1 trim2 trim3 trim4 trim5 gb_rdeg

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0

.control
set num_threads=1
save rtop vdd xdut.gate0 xdut.gate1 xdut.gate2 xdut.gate3 xdut.gate4 xdut.gate5

* Results live in the constant plot, made before the first analysis. Each
* code starts with 'destroy all', so an op that leaves no plot leaves the
* reading at -1. An op that ngspice finishes by its transient fallback must
* still show every switch gate at the rail that its code asks for.
let resistance = vector(64) * 0 - 1
let code = -32
let reading = -1
let gates_ok = -1

op
let level = v(vdd)
set level_text = "$&level"

* every code, two's complement on trim5..trim0
while code < 32
  destroy all
  let word = code + 64
  foreach k 0 1 2 3 4 5
    let pin = $level_text * (floor(word / 2^$k) - 2 * floor(word / 2^($k + 1)))
    alter vtrim$k dc = $&pin
  end
  op
  let reading = v(rtop) / 1e-6
  let gates_ok = 1
  foreach k 0 1 2 3 4 5
    let closed = floor(word / 2^$k) - 2 * floor(word / 2^($k + 1))
    if $k = 5
      let closed = 1 - closed
    end
    if abs(v(xdut.gate$k) - closed * $level_text) > 0.1 * $level_text
      let gates_ok = 0
    end
  end
  if reading <= 0 or gates_ok < 1
    echo "operating point failed at code $&code"
    quit 1
  end
  if reading * 1e-6 > $level_text
    echo "string open at code $&code"
    quit 1
  end
  let index = code + 32
  let resistance[index] = reading
  let reading = -1
  let gates_ok = -1
  let code = code + 1
end

if vecmin(resistance) <= 0
  echo "a code has no resistance"
  quit 1
end

* steps between adjacent codes, from -32 upward
let steps = resistance[0,62] - resistance[1,63]
let mean_step = (resistance[0] - resistance[63]) / 63
if mean_step <= 0
  echo "resistance does not fall from code -32 to +31"
  quit 1
end
let error = abs(steps / mean_step - 1)

let trim_dnl_lsb = vecmax(error)
let lsb_pct = mean_step / resistance[32] * 100
let r_code0_kohm = resistance[32] / 1e3
let r_up = resistance[63] / resistance[32]
let r_down = resistance[0] / resistance[32]
let carry_lsb = steps[31] / mean_step
echo "trim_dnl_lsb = $&trim_dnl_lsb"
echo "lsb_pct = $&lsb_pct"
echo "r_code0_kohm = $&r_code0_kohm"
echo "r_up = $&r_up"
echo "r_down = $&r_down"
echo "carry_lsb = $&carry_lsb"
.endc
.end
