* rdeg_ratio: gb_rdeg against one res_high_po unit at 1 uA
* ------------------------------------------------------------------------------
* rdeg_ratio.sp   Resistance of the degeneration resistor in units
* ------------------------------------------------------------------------------
.include ../cells/gb_rdeg.spice

vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Resistor under test and one reference unit
* ------------------------------------------------------------------------------
irdeg  vdd rtop 1u
xdut   rtop 0 gb_rdeg

iunit  vdd utop 1u
xunit  utop 0 0 sky130_fd_pr__res_high_po w=1.41 l=27.6

.control
set num_threads=1
save rtop utop
op
let r_rdeg = v(rtop) / 1e-6
let r_unit = v(utop) / 1e-6
if r_unit < 1
  echo "reference unit reads no resistance"
  quit 1
end
let unit_ratio = r_rdeg / r_unit
let r_kohm = r_rdeg / 1e3
echo "r_kohm = $&r_kohm"
echo "unit_ratio = $&unit_ratio"
.endc
.end
