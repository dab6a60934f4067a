* ------------------------------------------------------------------------------
* loads.spice   Replica comparator tails on the outputs
* ------------------------------------------------------------------------------

* sink tail: diff pair at 1.3 V, 2 pF of wire
.subckt sink_load out vload
cwire out 0 2p
vmeter tail out 0
xa vload gate tail 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb vload gate tail 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vgate gate 0 1.3
.ends

* source tail: diode-connected nfet, 2 pF of wire
.subckt source_load out
cwire out 0 2p
vmeter out tail 0
xa tail tail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
