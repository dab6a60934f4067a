* ------------------------------------------------------------------------------
* rdeg_ideal.spice   Ideal stand-in of gb_rdeg for the trim_dnl deck
* ------------------------------------------------------------------------------

* Segment k is seg_k units of 1 kOhm across an ideal switch. Gate 5 follows
* the inverse of trim5 unless invert5 = 0, and the string opens at vr when
* open = 1.
.subckt gb_rdeg vr vss vdd trim0 trim1 trim2 trim3 trim4 trim5
+ seg_0=1 seg_1=2 seg_2=4 seg_3=8 seg_4=16 seg_5=32 invert5=1 open=0
egate0 gate0 vss trim0 vss 1
egate1 gate1 vss trim1 vss 1
egate2 gate2 vss trim2 vss 1
egate3 gate3 vss trim3 vss 1
egate4 gate4 vss trim4 vss 1
egate5 gate5 vss vol='invert5 * v(vdd) + (1 - 2 * invert5) * v(trim5)'

rfixed vr     seg5 r='100k + open * 1t'
r5     seg5   seg4 r='seg_5 * 1k'
r4     seg4   seg3 r='seg_4 * 1k'
r3     seg3   seg2 r='seg_3 * 1k'
r2     seg2   seg1 r='seg_2 * 1k'
r1     seg1   seg0 r='seg_1 * 1k'
r0     seg0   vss  r='seg_0 * 1k'
s5     seg5   seg4 gate5 vss ideal
s4     seg4   seg3 gate4 vss ideal
s3     seg3   seg2 gate3 vss ideal
s2     seg2   seg1 gate2 vss ideal
s1     seg1   seg0 gate1 vss ideal
s0     seg0   vss  gate0 vss ideal
.model ideal sw vt=0.9 vh=0 ron=1e-6 roff=1e15
.ends gb_rdeg
