* tiamesh bias: tail mirror and base-bias generator with the cores' DC load

* The macro's sequence: core_en follows bias_en by 10 ns, the shortest delay of the sequencer
* (PD released just before a gated clock edge, then one more 100 MHz cycle). The bias settles
* within 8 ns of bias_en, the tails within a few ns of core_en, so the reference steps 40 ns
* after bias_en, and the run ends 30 ns after the step.
.param t_on=2n t_core=12n t_step=42n t_end=72n
.csparam t_on={t_on}
.csparam t_core={t_core}
.csparam t_step={t_step}
.csparam t_end={t_end}

* SUPPLY
* vpd only measures the current into the macro, so the enable cells are left out of pd_ua.
vsupply vcc 0 {vdd}
vpd vcc vccd 0

* ENABLES
vbias_pulse bias_src 0 pulse(0 {vdd} {t_on} 50p 50p 1 2)
rbias_src bias_src bias_in 100
xbias_buf bias_en bias_in vcc 0 sg13g2_buf_1
xbias_inv bias_en_n bias_in vcc 0 sg13g2_inv_1
vcore_pulse core_src 0 pulse(0 {vdd} {t_core} 50p 50p 1 2)
rcore_src core_src core_in 100
xcore_buf core_en core_in vcc 0 sg13g2_buf_1

* REFERENCE
* The mirror's output drain is the IREF pin, so the pin's own compliance is simulated.
iref_ideal 0 ref_diode pwl(0 100u {t_step} 100u {t_step+50p} 105u)
xref_diode ref_diode ref_diode 0 0 sg13_lv_nmos w=10u l=1u ng=2
xref_sink iref ref_diode 0 0 sg13_lv_nmos w=10u l=1u ng=2

* MACRO
xdut vccd 0 iref bias_en bias_en_n core_en vb pgate
+ col_a col_a col_a col_a col_b col_b col_b col_b tiamesh_core

* COLLECTOR FEED
* The network's DC path, about 7 ohm. The sense sources give each element's collector current,
* which is the tail current less the core's base current (about 0.1 %).
vsense_a col_common col_a 0
vsense_b col_common col_b 0
xfeed vccd col_common 0 rsil w=20u l=18.8u

.control
set num_threads=1
save i(vsense_a) i(vsense_b) v(vb) v(vcc) v(xdut.xm.ref) v(xdut.xm.base) i(vpd)
tran 10p $&t_end
linearize

* WINDOWS
let off = (time ge t_on - 1.5e-9) * (time le t_on - 0.5e-9)
let at_core = (time ge t_core - 0.2e-9) * (time le t_core)
let before = (time ge t_step - 2e-9) * (time le t_step)
let after = time ge t_end - 2e-9
let biasing = (time gt t_on) * (time le t_core)
let settling = (time gt t_core) * (time le t_step)
let stepped = time gt t_step

* SETTLED VALUES
let tail_a = i(vsense_a)
let tail_b = i(vsense_b)
let final_a = mean(tail_a * before) / mean(before)
let final_b = mean(tail_b * before) / mean(before)
let final_vb = mean(v(vb) * before) / mean(before)
let pd_ua = 1e6 * mean(i(vpd) * off) / mean(off)
let tail_ma = 1e3 * final_a
if final_b < final_a
  let tail_ma = 1e3 * final_b
end
let vb_v = final_vb
let ref_headroom_v = mean((v(vcc) - v(xdut.xm.ref)) * before) / mean(before)

* One missing vector makes print drop the whole line, so a missing figure stops the run instead.
let figures_found = 0
let figures_found = length(pd_ua) * length(tail_ma) * length(vb_v) * length(ref_headroom_v)
if figures_found = 0
  echo "bias figures: a saved vector is missing, so pd_ua, tail_ma, vb_v or ref_headroom_v has no value"
  quit 1
end
print pd_ua tail_ma vb_v ref_headroom_v

* BIAS SETTLING FROM BIAS_EN
* The tails carry no current before core_en, so the bias is judged by what sets them: vb within
* 1 % and the tails' base line within kT/q ln(1.01), which moves a tail current by 1 %, both
* against their values at core_en.
let alive = (final_a gt 1e-5) * (final_b gt 1e-5) * (final_vb gt 0.1)
let kelvin = @rbias_src[temp] + 273.15
let base_band = 1.380649e-23 * kelvin / 1.602176634e-19 * ln(1.01)
let core_vb = mean(v(vb) * at_core) / mean(at_core)
let core_base = mean(v(xdut.xm.base) * at_core) / mean(at_core)
if alive
  let out_vb = abs(v(vb) / core_vb - 1) gt 0.01
  let out_base = abs(v(xdut.xm.base) - core_base) gt base_band
  let last = vecmax(time * out_vb * biasing)
  let last_base = vecmax(time * out_base * biasing)
  if last_base > last
    let last = last_base
  end
  if last < t_core - 0.5e-9
    let settle_ns = 1e9 * (last - t_on)
    print settle_ns
  else
    echo "settle_ns: the bias has not settled 0.5 ns before core_en"
  end
else
  echo "settle_ns: a tail or vb never came up"
end

* TAIL SETTLING FROM CORE_EN
* Tail currents and vb within 1 % of their values before the reference step.
if alive
  let out_a = abs(tail_a / final_a - 1) gt 0.01
  let out_b = abs(tail_b / final_b - 1) gt 0.01
  let out_vb = abs(v(vb) / final_vb - 1) gt 0.01
  let last = vecmax(time * out_a * settling)
  let last_b = vecmax(time * out_b * settling)
  let last_vb = vecmax(time * out_vb * settling)
  if last_b > last
    let last = last_b
  end
  if last_vb > last
    let last = last_vb
  end
  if last < t_step - 10e-9
    let core_settle_ns = 1e9 * (last - t_core)
    print core_settle_ns
  else
    echo "core_settle_ns: not settled within 10 ns of the reference step"
  end
else
  echo "core_settle_ns: a tail or vb never came up"
end

* REFERENCE STEP
if alive
  let rise_a = mean(tail_a * after) / mean(after) - final_a
  let rise_b = mean(tail_b * after) / mean(after) - final_b
  let peak_a = vecmax(tail_a * stepped)
  let peak_b = vecmax(tail_b * stepped)
  if rise_a > 0.01 * final_a & rise_b > 0.01 * final_b
    let overshoot_pct = 100 * (peak_a - final_a - rise_a) / rise_a
    let over_b = 100 * (peak_b - final_b - rise_b) / rise_b
    if over_b > overshoot_pct
      let overshoot_pct = over_b
    end
    print overshoot_pct
  else
    echo "overshoot_pct: the 5 % reference step moved a tail by less than 1 %"
  end
else
  echo "overshoot_pct: a tail or vb never came up"
end
.endc

.end
