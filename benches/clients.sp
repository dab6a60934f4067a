* clients: gm*R of client devices biased by the outputs
* ------------------------------------------------------------------------------
* clients.sp   gm*R of nfet clients on isrc0 and a pfet on isnk0
* ------------------------------------------------------------------------------
.include ../cells/granite_bias.spice
.include ../cells/gb_rdeg.spice
.include loads.spice

* The default reltol of 1e-3 left the replica's operating point up to 1% off
* its own drain current in weak inversion. The .ac reruns the operating
* point, and at ss_cold on the extracted leaves its first iteration found a
* second solution where the pfet client carried nothing (gm 1.7 nS), so the
* first iteration is skipped and every gm is held against its current.
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 noopiter

* steady supply, pd low, pins at code 0
vsupply supply 0 {vdd}
rsupply supply vdd 10
vpd     pd 0 0
.include trim_pins.spice
vload   vload 0 {vdd}

xdut vdd 0 vdd pd trim0 trim1 trim2 trim3 trim4 trim5
+ isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 granite_bias
xl_isnk1 isnk1 vload sink_load
xl_isnk2 isnk2 vload sink_load
xl_isnk3 isnk3 vload sink_load
xl_isnk4 isnk4 vload sink_load
xl_isnk5 isnk5 vload sink_load
xl_isnk6 isnk6 vload sink_load
xl_isnk7 isnk7 vload sink_load
xl_isrc1 isrc1 source_load
xl_isrc2 isrc2 source_load
xl_isrc3 isrc3 source_load

* ------------------------------------------------------------------------------
* nfet client on isrc0
* ------------------------------------------------------------------------------

* W/L stays at the M1 unit's 176 for every length, in fingers of at most
* 22 um. The drain is held at 0.9 V and the servo of the gmr bench moves the
* gate until the client carries isrc0.
.param client_l=1 client_nf=8
.param client_w={176*client_l} client_finger={client_w/client_nf}
cwire  isrc0 0 2p
vmsrc  isrc0 drep 0
vhold  drep 0 0.9
hservo servo_set bias vhold 1e9
vbias  bias 0 0.45
rservo servo_set servo 1g
cservo servo 0 1
vac    gate servo dc 0 ac 1
xclient drep gate 0 0 sky130_fd_pr__nfet_01v8 w={client_w} l={client_l} nf={client_nf}
+ ad={client_nf/2*client_finger*0.29} as={(client_nf/2+1)*client_finger*0.29}
+ pd={client_nf/2*(client_finger+0.58)} ps={(client_nf/2+1)*(client_finger+0.58)}
.nodeset v(servo)=0.45

* ------------------------------------------------------------------------------
* pfet client on isnk0
* ------------------------------------------------------------------------------

* The pfet takes the M1 unit's own size (w=176 l=1 nf=8), as a client that
* reuses the bias unit's layout would. Its source is on the load supply and
* its drain is held at 0.9 V, so the sink pulls the current that it carries.
* The servo's sign is the nfet's: more current in vholdp raises the gate.
cwirep  isnk0 0 2p
vmsnk   drepp isnk0 0
vholdp  drepp 0 0.9
hservop pservo_set pbias vholdp 1e9
vpbias  pbias 0 {vdd-0.45}
rservop pservo_set pservo 1g
cservop pservo 0 1
vacp    pgate pservo dc 0 ac 1
xpclient drepp pgate vload vload sky130_fd_pr__pfet_01v8 w=176 l=1 nf=8
+ ad=25.52 as=31.9 pd=90.32 ps=112.9
.nodeset v(pservo)={vdd-0.45}

* ------------------------------------------------------------------------------
* R on a second resistor at 1 uA, with the loop's code
* ------------------------------------------------------------------------------
ir  0 rtop 1u
xr2 rtop 0 vdd trim0 trim1 trim2 trim3 trim4 trim5 gb_rdeg

.control
set num_threads=1
set lengths = ( 0.15 0.5 1 2 4 )
set fingers = ( 2 4 8 16 32 )
set names = ( l0p15 l0p5 l1 l2 l4 )

* The loop index lives in the constant plot, made before the first analysis.
let index = 1

* pfet client, with the nfet at its default length
op
let isink = i(vmsnk)
let iservo = i(vholdp)
let resistance = v(rtop) / 1e-6
echo "pfet client: $&isink A, gate $&v(pgate) V, left in the drain source $&iservo A"
if isink < 0.5e-6
  echo "dead operating point: no pfet figure"
  quit 1
end
if abs(iservo) > 1e-3 * isink
  echo "pfet servo not settled: no pfet figure"
  quit 1
end
set resistance_text = "$&resistance"
set current_text = "$&isink"
echo "R: $resistance_text ohm"
ac lin 1 1k 1k
let gm = abs(i(vholdp))
let gm_r = gm * $resistance_text
echo "pfet gm: $&gm S"
if gm < 2 * $current_text
  echo "pfet gm/I under 2 /V: the .ac found another operating point"
  quit 1
end
echo "gm_r_pfet = $&gm_r"

* nfet clients, one length at a time
while index <= 5
  set case = "$&index"
  alterparam client_l = $lengths[$case]
  alterparam client_nf = $fingers[$case]
  reset
  op
  let irep = i(vmsrc)
  let iservo = i(vhold)
  let resistance = v(rtop) / 1e-6
  echo "nfet client l=$lengths[$case]: $&irep A, gate $&v(gate) V, left in the drain source $&iservo A"
  if irep < 0.5e-6
    echo "dead operating point: no nfet figure"
    quit 1
  end
  if abs(iservo) > 1e-3 * irep
    echo "nfet servo not settled: no nfet figure"
    quit 1
  end
  set resistance_text = "$&resistance"
  set current_text = "$&irep"
  ac lin 1 1k 1k
  let gm = abs(i(vhold))
  let gm_r = gm * $resistance_text
  echo "nfet gm: $&gm S"
  if gm < 2 * $current_text
    echo "nfet gm/I under 2 /V: the .ac found another operating point"
    quit 1
  end
  echo "gm_r_nfet_$names[$case] = $&gm_r"
  let index = index + 1
end
.endc
.end
