* ------------------------------------------------------------------------------
* trim_pins.spice   Trim pins driven at the supply's level through 1 kOhm
* ------------------------------------------------------------------------------

* The pins carry the two's-complement code trim_code. At trim_flip every pin
* toggles with a 1 ns edge, which steps the code to its complement (-1 - code).
* The levels follow the node supply, as a trim register on vdd would during a
* ramp. The default flip lies far beyond every run.
.param trim_code=0 trim_flip=1
.func trimbit(code, k) {floor((code + 64) / 2**k) - 2 * floor((code + 64) / 2**(k + 1))}

vtrimlevel0 trimlevel0 0 pwl(0 {trimbit(trim_code, 0)} {trim_flip} {trimbit(trim_code, 0)} {trim_flip+1n} {1-trimbit(trim_code, 0)})
vtrimlevel1 trimlevel1 0 pwl(0 {trimbit(trim_code, 1)} {trim_flip} {trimbit(trim_code, 1)} {trim_flip+1n} {1-trimbit(trim_code, 1)})
vtrimlevel2 trimlevel2 0 pwl(0 {trimbit(trim_code, 2)} {trim_flip} {trimbit(trim_code, 2)} {trim_flip+1n} {1-trimbit(trim_code, 2)})
vtrimlevel3 trimlevel3 0 pwl(0 {trimbit(trim_code, 3)} {trim_flip} {trimbit(trim_code, 3)} {trim_flip+1n} {1-trimbit(trim_code, 3)})
vtrimlevel4 trimlevel4 0 pwl(0 {trimbit(trim_code, 4)} {trim_flip} {trimbit(trim_code, 4)} {trim_flip+1n} {1-trimbit(trim_code, 4)})
vtrimlevel5 trimlevel5 0 pwl(0 {trimbit(trim_code, 5)} {trim_flip} {trimbit(trim_code, 5)} {trim_flip+1n} {1-trimbit(trim_code, 5)})

btrim0 trim0_drive 0 v = v(trimlevel0) * v(supply)
btrim1 trim1_drive 0 v = v(trimlevel1) * v(supply)
btrim2 trim2_drive 0 v = v(trimlevel2) * v(supply)
btrim3 trim3_drive 0 v = v(trimlevel3) * v(supply)
btrim4 trim4_drive 0 v = v(trimlevel4) * v(supply)
btrim5 trim5_drive 0 v = v(trimlevel5) * v(supply)

rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
rtrim5 trim5_drive trim5 1k
