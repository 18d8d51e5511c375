iq_bias: ptat_bias start-up and loop gain with bias_q at the far end of the mirror wires
.include cells/ptat_bias.spice
.include cells/bias_q.spice

.param tramp=200n toff=1u ton=1.8u tedge=2n renable=2k

* supply ramp, enables high through the ramp, off at toff, on again at ton
vdda vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vbias_source bias_source 0 dc {vdd} pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+tedge} 0 {ton} 0 {ton+tedge} {vdd})
vbias_b_source bias_b_source 0 dc 0 pwl(0 0 {toff} 0 {toff+tedge} {vdd} {ton} {vdd} {ton+tedge} 0)
vtail_source tail_source 0 dc {vdd} pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+tedge} 0 {ton} 0 {ton+tedge} {vdd})
vtail_b_source tail_b_source 0 dc 0 pwl(0 0 {toff} 0 {toff+tedge} {vdd} {ton} {vdd} {ton+tedge} 0)
vlo_source lo_source 0 dc {vdd} pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+tedge} 0 {ton} 0 {ton+tedge} {vdd})
vlo_b_source lo_b_source 0 dc 0 pwl(0 0 {toff} 0 {toff+tedge} {vdd} {ton} {vdd} {ton+tedge} 0)
ren_bias bias_source en_bias {renable}
ren_bias_b bias_b_source en_bias_b {renable}
ren_tail tail_source en_tail {renable}
ren_tail_b tail_b_source en_tail_b {renable}
ren_lo lo_source en_lo {renable}
ren_lo_b lo_b_source en_lo_b {renable}

xdut en_bias en_bias_b en_tail en_tail_b en_lo en_lo_b out_tail out_cml out_ef out_rfb out_lob out_dac out_bleed out_cmp
+ mirror_gate mirror_cascode vdda 0 ptat_bias
xdut_q en_bias_b en_tail en_tail_b out_tail_q out_dac_q out_bleed_q out_cmp_q mirror_gate mirror_cascode vdda 0 bias_q

* mirror wires, as in mixer_iq
* The LO and IF lines beside them are quiet here, so their coupling goes to ground.
cw_mirror_gate mirror_gate 0 34f
cw_mirror_cascode mirror_cascode 0 34f

* consumers, diode-connected as in each block
vm_tail out_tail load_tail 0
xload_tail load_tail load_tail 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vm_cml out_cml load_cml 0
xload_cml load_cml load_cml 0 0 sg13_hv_nmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
vm_ef out_ef load_ef 0
xload_ef load_ef load_ef 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vm_rfb out_rfb load_rfb 0
xload_rfb load_rfb load_rfb 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm_lob out_lob load_lob 0
xload_lob load_lob load_lob 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm_dac out_dac load_dac 0
xload_dac load_dac load_dac 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm_bleed out_bleed load_bleed 0
xload_bleed load_bleed load_bleed 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vm_cmp out_cmp load_cmp 0
xload_cmp load_cmp load_cmp 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Q channel consumers
vm_tail_q out_tail_q load_tail_q 0
xload_tail_q load_tail_q load_tail_q 0 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
vm_dac_q out_dac_q load_dac_q 0
xload_dac_q load_dac_q load_dac_q 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vm_bleed_q out_bleed_q load_bleed_q 0
xload_bleed_q load_bleed_q load_bleed_q 0 0 sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vm_cmp_q out_cmp_q load_cmp_q 0
xload_cmp_q load_cmp_q load_cmp_q 0 0 sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* branch current replicas
* Unit npn13G2 copies see the core's own base, emitter and collector voltages through buffers,
* so they carry the current of xq1 and of one of the eight Q2 units without loading the core.
ecopy_base copy_base 0 xdut.base 0 1
ecopy_emitter copy_emitter 0 xdut.emitter 0 1
ecopy_q1 copy_q1 0 xdut.base 0 1
ecopy_q2 copy_q2 0 xdut.q2c 0 1
vsense_q1 copy_q1 sense_q1 0
vsense_q2 copy_q2 sense_q2 0
xsense_q1 sense_q1 copy_base 0 0 npn13G2 Nx=1
xsense_q2 sense_q2 copy_base copy_emitter 0 npn13G2 Nx=1

* Tian probe across the core's link resistor
* cbreak is 1 fF during the transient and 1 F for the loop gain, where it shorts the link for AC only.
cbreak xdut.ncasc break_probe 1f
vbreak break_probe xdut.loop_break dc 0 ac 0
ibreak 0 xdut.ncasc dc 0 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vm_tail) i(vm_tail_q) i(vsense_q1) i(vsense_q2) v(xdut.loop_break) v(xdut.ncasc) i(vbreak)
tran 0.5n 2.6u 0 1n uic

* both channels' tails after the ramp, 120 ns after re-enable, and at the end
let started = 0
let complete = time[length(time) - 1] ge 2.59u
if complete
  let first = (time ge 0.9u) and (time le 1u)
  let early = (time ge 1.92u) and (time le 1.925u)
  let final = (time ge 2.5u) and (time le 2.6u)
  let tail_first = mean(i(vm_tail)*first)/mean(first)
  let tail_early = mean(i(vm_tail)*early)/mean(early)
  let tail_final = mean(i(vm_tail)*final)/mean(final)
  let tail_q_first = mean(i(vm_tail_q)*first)/mean(first)
  let tail_q_early = mean(i(vm_tail_q)*early)/mean(early)
  let tail_q_final = mean(i(vm_tail_q)*final)/mean(final)
  let q1_first = mean(i(vsense_q1)*first)/mean(first)
  let q2_first = 8*mean(i(vsense_q2)*first)/mean(first)
  let q1_final = mean(i(vsense_q1)*final)/mean(final)
  let q2_final = 8*mean(i(vsense_q2)*final)/mean(final)
  let ok_first = (tail_first gt 60u) and (tail_first lt 140u) and (q2_first gt 1u) and (abs(q1_first - q2_first) lt 0.05*q2_first)
  let ok_final = (tail_final gt 60u) and (tail_final lt 140u) and (q2_final gt 1u) and (abs(q1_final - q2_final) lt 0.05*q2_final)
  let ok_early = abs(tail_early - tail_final) lt 0.02*tail_final
  let ok_q = (tail_q_first gt 60u) and (tail_q_first lt 140u) and (tail_q_final gt 60u) and (tail_q_final lt 140u)
  let ok_q_early = abs(tail_q_early - tail_q_final) lt 0.02*tail_q_final
  let started = ok_first and ok_final and ok_early and ok_q and ok_q_early
  print tail_final tail_q_final tail_q_early
end
print started

* loop gain, measured only at the running operating point
op
let tail_op = i(vm_tail)
let pm_deg = 0
if (tail_op gt 60u) and (tail_op lt 140u)
  alter cbreak 1
  alter @vbreak[acmag] = 1
  ac dec 20 10 10g
  let voltage_gain = -v(xdut.loop_break)/v(xdut.ncasc)
  alter @vbreak[acmag] = 0
  alter @ibreak[acmag] = 1
  ac dec 20 10 10g
  let probe_current = i(vbreak)
  let current_gain = probe_current/(1 - probe_current)
  let loop = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
  let gain = mag(loop)
  let phase = 180/pi*ph(loop)
  let count = length(gain)

  * 180 where the loop gain never reaches 0 dB
  let pm_deg = 180
  if gain[0] ge 1
    let pm_deg = 0
  end
  let k = 1
  while k lt count
    if (gain[k-1] ge 1) and (gain[k] lt 1)
      let pm_deg = 180 - abs(phase[k])
    end
    let k = k + 1
  end

  * the margin to 0 dB where the margin above reads 180
  let loop_peak_db = 20*log10(vecmax(gain))
  print loop_peak_db
end
print pm_deg
.endc
.end
