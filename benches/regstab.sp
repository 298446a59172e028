* regulator loop

.param iload=0 cout=0
Vrail rail 0 2.5
.nodeset v(vout)=1.2 v(xreg.en)=2.5 v(xreg.enb)=0 v(xreg.g)=1.8
Xref rail 0 vref vbn reference
Xreg rail 0 vref vbn vout regulator
Iload vout 0 dc {iload}
Cout vout 0 {cout + 1e-18}
Iinj 0 vout dc 0 ac 0
.control
set num_threads=1
op
let vout_op = v(vout)
let vg_op = v(xreg.g)
let ipass = -i(v.xreg.vprobe)
let irail = -i(vrail)
echo "vout_op = $&vout_op"
echo "vg_op = $&vg_op"
echo "ipass = $&ipass"
echo "irail = $&irail"
alter @v.xreg.vprobe[acmag] = 1
ac dec 20 10 1g
set vrun = $curplot
let v1 = v(vout)
let i1 = i(v.xreg.vprobe)
alter @v.xreg.vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let v2 = v(vout)
let i2 = i(v.xreg.vprobe)
let loop = -1/(1 - 1/(2*({$vrun}.i1*v2 - {$vrun}.v1*i2) + {$vrun}.v1 + i2))
let loop_mag = abs(loop)
let loop_ph = cph(loop)*180/pi
let gdc = loop_mag[0]
echo "gdc = $&gdc"
wrdata loop.dat loop_mag loop_ph
wrdata loop.dat loop_mag loop_ph
.endc
.end
