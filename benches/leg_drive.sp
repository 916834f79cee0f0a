leg_drive: predriver and SST leg of each weight into its share of the line
* ------------------------------------------------------------------------------
* leg_drive.sp        predriver and SST leg of every weight
* ------------------------------------------------------------------------------
.include build/xschem/predrv.spice
.include build/xschem/sst_leg.spice

.param vdd=1.8
.param rsource=250
.param cpad=200f

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd     vdd   0      {vdd}
Vss     vss   0      0
Vmid    vmid  0      {vdd/2}

* ------------------------------------------------------------------------------
* One predriver and leg per weight
* ------------------------------------------------------------------------------
* Each pad node sees the rest of the 50 ohm DAC and line as 127/w units to
* mid-rail, with the same share of the 200 fF pad capacitance.
Vsrc1   src1  0      pulse(0 {vdd} 2n 80p 80p 3n 10n)
Rsrc1   src1  in1    {rsource}
Xpre1   in1   gate1  vdd vss predrv
Xleg1   gate1 pad1   vdd vss sst_leg weight=1
Rload1  pad1  vmid   {50*127/1}
Cload1  pad1  0      {cpad*1/127}

Vsrc2   src2  0      pulse(0 {vdd} 2n 80p 80p 3n 10n)
Rsrc2   src2  in2    {rsource}
Xpre2   in2   gate2  vdd vss predrv
Xleg2   gate2 pad2   vdd vss sst_leg weight=2
Rload2  pad2  vmid   {50*127/2}
Cload2  pad2  0      {cpad*2/127}

Vsrc4   src4  0      pulse(0 {vdd} 2n 80p 80p 3n 10n)
Rsrc4   src4  in4    {rsource}
Xpre4   in4   gate4  vdd vss predrv
Xleg4   gate4 pad4   vdd vss sst_leg weight=4
Rload4  pad4  vmid   {50*127/4}
Cload4  pad4  0      {cpad*4/127}

Vsrc8   src8  0      pulse(0 {vdd} 2n 80p 80p 3n 10n)
Rsrc8   src8  in8    {rsource}
Xpre8   in8   gate8  vdd vss predrv
Xleg8   gate8 pad8   vdd vss sst_leg weight=8
Rload8  pad8  vmid   {50*127/8}
Cload8  pad8  0      {cpad*8/127}

Vsrc16  src16 0      pulse(0 {vdd} 2n 80p 80p 3n 10n)
Rsrc16  src16 in16   {rsource}
Xpre16  in16  gate16 vdd vss predrv
Xleg16  gate16 pad16 vdd vss sst_leg weight=16
Rload16 pad16 vmid   {50*127/16}
Cload16 pad16 0      {cpad*16/127}

Vsrc32  src32 0      pulse(0 {vdd} 2n 80p 80p 3n 10n)
Rsrc32  src32 in32   {rsource}
Xpre32  in32  gate32 vdd vss predrv
Xleg32  gate32 pad32 vdd vss sst_leg weight=32
Rload32 pad32 vmid   {50*127/32}
Cload32 pad32 0      {cpad*32/127}

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 1p 8n
let failed = 0
let share_min = 1
let supply = v(vdd)[0]
let mid = v(vmid)[0]

foreach w 1 2 4 8 16 32
  let rload = 50*127/$w

* static levels, pad low before 2 ns and high before 5 ns
  let pad_lo_w{$w}_v = -1
  let drv_lo_w{$w}_v = -1
  let pad_hi_w{$w}_v = -1
  let drv_hi_w{$w}_v = -1
  meas tran pad_lo_w{$w}_v find v(pad$w) at=1.9n
  let pad_lo_v = pad_lo_w{$w}_v
  meas tran drv_lo_w{$w}_v find v(xleg{$w}.drv) at=1.9n
  let drv_lo_v = drv_lo_w{$w}_v
  meas tran pad_hi_w{$w}_v find v(pad$w) at=4.9n
  let pad_hi_v = pad_hi_w{$w}_v
  meas tran drv_hi_w{$w}_v find v(xleg{$w}.drv) at=4.9n
  let drv_hi_v = drv_hi_w{$w}_v
  if (pad_lo_v < 0) | (drv_lo_v < 0) | (pad_hi_v < 0) | (drv_hi_v < 0)
    echo "error: static levels of weight $w not measured"
    let failed = 1
  end

  let r_dn = pad_lo_v*rload/(mid - pad_lo_v)
  let r_up = (supply - pad_hi_v)*rload/(pad_hi_v - mid)
  let r_leg = (r_up + r_dn)/2
  let share_dn = (pad_lo_v - drv_lo_v)/pad_lo_v
  let share_up = (drv_hi_v - pad_hi_v)/(supply - pad_hi_v)
  if share_dn < share_min
    let share_min = share_dn
  end
  if share_up < share_min
    let share_min = share_up
  end

* edges and delays at the leg's own inverter output
  let level20 = drv_lo_v + 0.2*(drv_hi_v - drv_lo_v)
  let level50 = drv_lo_v + 0.5*(drv_hi_v - drv_lo_v)
  let level80 = drv_lo_v + 0.8*(drv_hi_v - drv_lo_v)
  let in50 = supply/2
  let t_rise20_w{$w}_s = -1
  let t_rise80_w{$w}_s = -1
  let t_fall80_w{$w}_s = -1
  let t_fall20_w{$w}_s = -1
  let t_rise50_w{$w}_s = -1
  let t_fall50_w{$w}_s = -1
  let t_in_rise_w{$w}_s = -1
  let t_in_fall_w{$w}_s = -1
  meas tran t_rise20_w{$w}_s when v(xleg{$w}.drv)=$&level20 rise=1
  let t_rise20_s = t_rise20_w{$w}_s
  meas tran t_rise80_w{$w}_s when v(xleg{$w}.drv)=$&level80 rise=1
  let t_rise80_s = t_rise80_w{$w}_s
  meas tran t_fall80_w{$w}_s when v(xleg{$w}.drv)=$&level80 fall=1
  let t_fall80_s = t_fall80_w{$w}_s
  meas tran t_fall20_w{$w}_s when v(xleg{$w}.drv)=$&level20 fall=1
  let t_fall20_s = t_fall20_w{$w}_s
  meas tran t_rise50_w{$w}_s when v(xleg{$w}.drv)=$&level50 rise=1
  let t_rise50_s = t_rise50_w{$w}_s
  meas tran t_fall50_w{$w}_s when v(xleg{$w}.drv)=$&level50 fall=1
  let t_fall50_s = t_fall50_w{$w}_s
  meas tran t_in_rise_w{$w}_s when v(in$w)=$&in50 rise=1
  let t_in_rise_s = t_in_rise_w{$w}_s
  meas tran t_in_fall_w{$w}_s when v(in$w)=$&in50 fall=1
  let t_in_fall_s = t_in_fall_w{$w}_s
  if (t_rise20_s < 0) | (t_rise80_s < 0) | (t_fall80_s < 0) | (t_fall20_s < 0)
    echo "error: edges of weight $w not measured"
    let failed = 1
  end
  if (t_rise50_s < 0) | (t_fall50_s < 0) | (t_in_rise_s < 0) | (t_in_fall_s < 0)
    echo "error: delays of weight $w not measured"
    let failed = 1
  end

  let edge_rise = t_rise80_s - t_rise20_s
  let edge_fall = t_fall20_s - t_fall80_s
  let edge = edge_rise
  if edge_fall > edge
    let edge = edge_fall
  end
  let delay = (t_rise50_s - t_in_rise_s + t_fall50_s - t_in_fall_s)/2

* figures
  if failed = 0
    let value = r_leg
    echo "leg_r_w{$w}_ohm = $&value"
    let value = r_up
    echo "leg_rup_w{$w}_ohm = $&value"
    let value = r_dn
    echo "leg_rdn_w{$w}_ohm = $&value"
    let value = edge*1e12
    echo "leg_edge_w{$w}_ps = $&value"
    let value = delay*1e12
    echo "leg_delay_w{$w}_ps = $&value"
  end
end

* predriver input charge over the rising edge of the 32-unit case
let q_in_c = -1
meas tran q_in_c integ i(vsrc32) from=1.9n to=2.9n
let cin = -q_in_c/supply
if (cin <= 0) | (cin > 1p)
  echo "error: predriver input charge not measured"
  let failed = 1
end

if failed = 0
  echo "resistor_share_min = $&share_min"
  let value = cin*1e15
  echo "predrv_cin_ff = $&value"
else
  echo "error: leg_drive measurement failed"
  quit 1
end
.endc
.end
