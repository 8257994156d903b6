Fulrest amplifier operating point
.include include/fixture.spice

* active and out of reset at the nominal code
VSUPPLY SUPPLY 0 {vdd}
RSUPPLY SUPPLY VDD 1
VHIGH HIGH 0 {vdd}
VLOW LOW 0 0
RPD HIGH PD_N 1k
RRST LOW RST 1k
RFAST LOW FAST 1k
RTEST LOW TEST 1k
RRANGE1 LOW RANGE1 1k
RRANGE0 HIGH RANGE0 1k
RTRIM3 HIGH TRIM3 1k
RTRIM2 LOW TRIM2 1k
RTRIM1 LOW TRIM1 1k
RTRIM0 LOW TRIM0 1k

Xchannel IN OUT TEST IBIAS PD_N RST FAST TRIM3 TRIM2 TRIM1 TRIM0 RANGE1 RANGE0 VDD 0 channel
Xdetector IN 0 detector
CLOAD OUT 0 2p
Xhost IBIAS VDD 0 host_mirror

.control
op

* Margin vds - vdsat of every signal-path device, smallest first
let headroom_mv = 1e9
set smallest = none
foreach device xm1 xm2 xmtail xm9 xm10 xm11 xm12 xm15 xmpo
  let margin = 1e3*(abs(@n.xchannel.xota.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xchannel.xota.{$device}.nsg13_lv_pmos[vdss]))
  echo "op: $device" $&margin mV
  if margin < headroom_mv
    let headroom_mv = margin
    set smallest = $device
  end
end
foreach device xm5 xm6 xm7 xm8 xm16 xmno
  let margin = 1e3*(abs(@n.xchannel.xota.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xchannel.xota.{$device}.nsg13_lv_nmos[vdss]))
  echo "op: $device" $&margin mV
  if margin < headroom_mv
    let headroom_mv = margin
    set smallest = $device
  end
end
* the canceller's slow transconductor, the only part of it on after FAST falls
foreach device xmslowt xmslowa xmslowb
  let margin = 1e3*(abs(@n.xchannel.xota.xcancel.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xchannel.xota.xcancel.{$device}.nsg13_lv_pmos[vdss]))
  echo "op: $device" $&margin mV
  if margin < headroom_mv
    let headroom_mv = margin
    set smallest = $device
  end
end
let margin = 1e3*(@n.xchannel.xota.xcancel.xmslowe.nsg13_hv_nmos[vds] - @n.xchannel.xota.xcancel.xmslowe.nsg13_hv_nmos[vdss])
echo "op: xmslowe" $&margin mV
if margin < headroom_mv
  let headroom_mv = margin
  set smallest = xmslowe
end
echo "op: smallest margin at $smallest"
print headroom_mv

* Output stage and supply
let iq_out_ua = 1e6*(abs(@n.xchannel.xota.xmpo.nsg13_lv_pmos[ids]) + abs(@n.xchannel.xota.xmno.nsg13_lv_nmos[ids]))/2
let supply_ua = -1e6*i(VSUPPLY)
print iq_out_ua
print supply_ua
.endc
.end
