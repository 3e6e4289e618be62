NOTIS op-amp block bench
.include circuits/notis_opamp.spice

.param vcm=0.65

* SUPPLIES
VSUPPLY vdd_source 0 {vdd}
RSUPPLY vdd_source vdd 10
* IB and the sense branch run from their own source, so that idd_ua holds the op-amp alone.
VBENCH bench 0 {vdd}
IBIAS bench ib 1u

* DEVICE UNDER TEST
XDUT vdd 0 inp inn out ib notis_opamp
CLOAD out 0 30p ; mirror gate load of the core on PG
VINN inn 0 {vcm}

* DC LOOP
* OUT drives a pfet_01v8 into RSENSE as the core mirrors do, so OUT settles near the core's PG voltage at each corner.
XMSENSE sense out bench bench sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
RSENSE sense 0 260k
LLOOP sense inp 1e9
CIN inp drive 1
VAC drive 0 dc 0 ac 1

.control
set num_threads=1

foreach cm 0.65 0.45 0.85
  alterparam vcm=$cm
  reset
  op
  let offset = 1000*(v(inp)-v(inn))
  let supply = -1e6*i(vsupply)
  let tail = abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let stage2 = @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm6.msky130_fd_pr__nfet_01v8[vdsat]
  echo "common mode $cm V, OUT at $&v(out) V"
  if $cm = 0.65
    echo "offset_mv = $&offset"
    echo "idd_ua = $&supply"
    echo "tail_margin_v = $&tail"
    echo "stage2_margin_v = $&stage2"
  else
    echo "offset $&offset mV, tail VDS - VDSAT $&tail V, second stage VDS - VDSAT $&stage2 V"
  end
  if $cm = 0.85
    echo "tail_margin_cm850_v = $&tail"
  end

  * Find the unity-gain crossing by interpolation in log frequency, because meas would print its own name = value lines.
  ac dec 40 1 100meg
  let gain_db = db(v(out)/v(inp))
  let phase = 180/pi*cph(v(out)/v(inp))
  let logf = log10(real(frequency))
  let k = 0
  while gain_db[k] > 0
    let k = k + 1
  end
  let a = gain_db[k-1]/(gain_db[k-1] - gain_db[k])
  let ugf = 10^(logf[k-1] + a*(logf[k] - logf[k-1]))/1000
  let margin = 180 + phase[k-1] + a*(phase[k] - phase[k-1])
  let dcgain = gain_db[0]
  if $cm = 0.65
    echo "dc_gain_db = $&dcgain"
    echo "ugf_khz = $&ugf"
    echo "phase_margin_deg = $&margin"
  else
    echo "dc gain $&dcgain dB, unity gain at $&ugf kHz, phase margin $&margin deg"
  end
end
.endc
.end
