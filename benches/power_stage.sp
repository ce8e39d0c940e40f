* Channel power switches, leakage with en low
.include spice/pb_nwell.sp

* four-level NMOS stack of l = 10 um fingers, as pb_input's sinks and loads
.subckt power_stack d g s w=1u ng=1
x1 d g n1 0 sg13_lv_nmos w={w} l=10u ng={ng}
x2 n1 g n2 0 sg13_lv_nmos w={w} l=10u ng={ng}
x3 n2 g n3 0 sg13_lv_nmos w={w} l=10u ng={ng}
x4 n3 g s 0 sg13_lv_nmos w={w} l=10u ng={ng}
.ends

* the buffer's devices on one channel's switched nodes
* The cascodes are taken as fully on, so the mains reach x, y and vcmfb directly. Rc and Cc
* carry no DC and are left out.
.subckt power_loads vsrc vso vssf gca gcb gcc x y vcmfb outp outn vbn vbp vin vdl
xma1 x gca vsrc vin sg13_lv_pmos w=20u l=10u ng=2 ; MA1, cell A main into x
xma2 y gca vsrc vin sg13_lv_pmos w=20u l=10u ng=2 ; MA2, cell A main into y
xmra gca gca vsrc vin sg13_lv_pmos w=40u l=10u ng=4 ; MRA1 and MRA2, replicas on gca
xmb1 x gcb vsrc vin sg13_lv_pmos w=20u l=10u ng=2 ; MB1, cell B main into x
xmb2 y gcb vsrc vin sg13_lv_pmos w=20u l=10u ng=2 ; MB2, cell B main into y
xmrb gcb gcb vsrc vin sg13_lv_pmos w=40u l=10u ng=4 ; MRB1 and MRB2, replicas on gcb
xmp vcmfb gcc vsrc vin sg13_lv_pmos w=20u l=10u ng=2 ; MP and MN, CMFB sense pair into vcmfb
xmr gcc gcc vsrc vin sg13_lv_pmos w=20u l=10u ng=2 ; MRP and MRN, CMFB replicas on gcc
xwell 0 vsrc pb_nwell area=1081.4 pj=387.3 ; the seven drawn wells on vsrc, from build/pb_input_wells.sp and build/pb_cmfb_wells.sp
xmsp outp vbp vso vdl sg13_lv_pmos w=10u l=2.5u ng=10 ; pb_output source on vso, bulk on the chip's vdd
xmsn outn vbp vso vdl sg13_lv_pmos w=10u l=2.5u ng=10 ; source of the other output stage
xsa gca vbn vssf power_stack w=20u ng=8 ; cell A sink
xsb gcb vbn vssf power_stack w=20u ng=8 ; cell B sink
xsc gcc vbn vssf power_stack w=5u ng=2 ; CMFB sink
xlx x vbn vssf power_stack w=10u ng=4 ; x load
xly y vbn vssf power_stack w=10u ng=4 ; y load
xfx1 x vcmfb fx1 0 sg13_lv_nmos w=5u l=10u ng=2 ; steered load on x
xfx2 fx1 vcmfb vssf 0 sg13_lv_nmos w=5u l=10u ng=2 ; its second level
xfy1 y vcmfb fy1 0 sg13_lv_nmos w=5u l=10u ng=2 ; steered load on y
xfy2 fy1 vcmfb vssf 0 sg13_lv_nmos w=5u l=10u ng=2 ; its second level
xdc1 vcmfb vcmfb dc1 0 sg13_lv_nmos w=2.5u l=10u ng=1 ; vcmfb diode
xdc2 dc1 vcmfb vssf 0 sg13_lv_nmos w=2.5u l=10u ng=1 ; its second level
xmdp outp x vssf 0 sg13_lv_nmos w=3u l=10u ng=1 ; output driver, gate on x
xmdn outn y vssf 0 sg13_lv_nmos w=3u l=10u ng=1 ; output driver, gate on y
xcp outp 0 cap_cmim w=81.65u l=81.65u ; ADC sampling capacitor, 10 pF
xcn outn 0 cap_cmim w=81.65u l=81.65u ; ADC sampling capacitor, 10 pF
.ends

* ideal supplies
* The loads' wells and the bench bias sit on a rail of their own, so the ammeters see pb_power alone.
vsupply vddr 0 {vdd}
vloads vdl 0 {vdd}

* vcm from an ideal 0.40 V reference, inputs and sense nodes at their 0.40 V common mode
* The 1 MOhm sources carry no DC, so they are left out.
vcmsrc vcmr 0 0.4
vinputs vin 0 0.4

* bench bias: vbp from a copy of pb_bias's diode, vbn from a copy of the reference diode, 40 nA each
* vbp stays live in both states. pb_biasctl clamps it to vdd in full power-down, which would
* turn the output sources off, so the live level is the heavier load.
ibp vbp 0 40n
xbp vbp vbp vdl vdl sg13_lv_pmos w=2u l=2.5u ng=2 ; as pb_bias MP
ibn vdl vbn 40n
xbn vbn vbn 0 power_stack w=5u ng=2 ; as pb_reference, two unit fingers a level

* en held low by an ideal source
ven en 0 0

* full power-down: en_bias and valid low, vbn clamped to ground as pb_biasctl does
vmvddpd vddr vddpd 0
vmvcmpd vcmr vcmpd 0
xpd en 0 0 vbp srcpd sopd fpd gapd gbpd gcpd xpd ypd fbpd outppd outnpd vcmpd vddpd 0
+ earlypd enablepd enablebpd releasepd pb_power
xloadpd srcpd sopd fpd gapd gbpd gcpd xpd ypd fbpd outppd outnpd 0 vbp vin vdl power_loads

* bias standby: en_bias and valid high, vbn live
venb enb 0 {vdd}
vmvddsb vddr vddsb 0
vmvcmsb vcmr vcmsb 0
xsb en enb enb vbp srcsb sosb fsb gasb gbsb gcsb xsb ysb fbsb outpsb outnsb vcmsb vddsb 0
+ earlysb enablesb enablebsb releasesb pb_power
xloadsb srcsb sosb fsb gasb gbsb gcsb xsb ysb fbsb outpsb outnsb vbn vbp vin vdl power_loads

.control
set num_threads=1
save vmvddpd#branch vmvcmpd#branch vmvddsb#branch vmvcmsb#branch fpd fsb
tran 1u 300u

* Average each pin over the last 50 us. A pin that returns current counts zero, as in the
* buffer's power-down row.
meas tran ivddpd avg i(vmvddpd) from=250u to=300u
meas tran ivcmpd avg i(vmvcmpd) from=250u to=300u
meas tran ivddsb avg i(vmvddsb) from=250u to=300u
meas tran ivcmsb avg i(vmvcmsb) from=250u to=300u
meas tran vssfpd avg v(fpd) from=250u to=300u
meas tran vssfsb avg v(fsb) from=250u to=300u

* sum the inflow of each state
let inflow = 0
if ivddpd gt 0
  let inflow = inflow + ivddpd
end
if ivcmpd gt 0
  let inflow = inflow + ivcmpd
end
let ioff_pd_na = inflow * 1e9
let inflow = 0
if ivddsb gt 0
  let inflow = inflow + ivddsb
end
if ivcmsb gt 0
  let inflow = inflow + ivcmsb
end
let ioff_standby_na = inflow * 1e9

* report both states and the worse of the two
let ioff_na = ioff_pd_na
if ioff_standby_na gt ioff_pd_na
  let ioff_na = ioff_standby_na
end
let ivdd_pd_na = ivddpd * 1e9
let ivcm_pd_na = ivcmpd * 1e9
let ivdd_standby_na = ivddsb * 1e9
let ivcm_standby_na = ivcmsb * 1e9
let vssf_pd_mv = vssfpd * 1e3
let vssf_standby_mv = vssfsb * 1e3
echo "ivdd_pd_na = $&ivdd_pd_na"
echo "ivcm_pd_na = $&ivcm_pd_na"
echo "ivdd_standby_na = $&ivdd_standby_na"
echo "ivcm_standby_na = $&ivcm_standby_na"
echo "vssf_pd_mv = $&vssf_pd_mv"
echo "vssf_standby_mv = $&vssf_standby_mv"
echo "ioff_pd_na = $&ioff_pd_na"
echo "ioff_standby_na = $&ioff_standby_na"
echo "ioff_na = $&ioff_na"
.endc
.end
