elmcal wake-up from power-down, time from EN's rise to the first of 20 right decisions
* The IP is built from its blocks as in the core, so that an offset can be injected at the
* preamp outputs: a current of {offset_steps} DAC units between OUTP and OUTN, drawn in
* proportion to the preamp's own bias current, which holds it at a fixed input-referred voltage
* while the bias wakes. The calibration then lands near code 0 or 63. After DONE, EN falls at
* 6 us with the pin at the side opposite to the final one, and the pin moves by 100 mV to 5 mV
* past VREF while EN is low. STROBE and FCLK stop during the power-down. EN rises at 16 us and
* strobe k after it rises at 16.05 us + k x 100 ns. The final side is the one that the
* uncorrected offset would give wrong, so a DAC or bias that has not woken reads wrong.

.param vcm=1.2
.param offset_steps=28
.csparam offset_steps={offset_steps}
.param fclk=1e6
.csparam ton=16u
.csparam tstop=20.2u

.include cells/elmcal.spice

* SIMULATOR SETTINGS
* As in the calibration bench: trtol 5, KLU, device bypass and a 10 ns step limit.
.option klu bypass=1

vdd vdd 0 {vdd}
vref vref_src 0 {vcm}
rref vref_src vref 1k

* STROBE, FILTER CLOCK, RESET AND EN
* Both clocks stop low from 6.5 us to 15.95 us.
vstrobe strobe_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
bstrobe strobe_gated 0 v = (time > 6.5u && time < 15.95u) ? 0 : v(strobe_src)
rstrobe strobe_gated strobe 100
vfclk fclk_src 0 pulse(0 {vdd} 20n 1n 1n {0.5/fclk - 1n} {1/fclk})
bfclk fclk_gated 0 v = (time > 6.5u && time < 15.95u) ? 0 : v(fclk_src)
rfclk fclk_gated fclk 100
vrst rst_src 0 pwl(0 0 0.32u 0 0.321u {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 {vdd} 6u {vdd} 6.001u 0 16u 0 16.001u {vdd})
ren en_src en 1k

* PIN
* final is +1 when the pin ends above VREF. A positive offset raises the threshold and the
* calibration lands near code 0, so the pin ends above VREF there, where an unwoken DAC reads low.
.param final={offset_steps > 0 ? 1 : -1}
vpin pin_src 0 pwl(0 {vcm - 95m*final} 6.2u {vcm - 95m*final} 6.201u {vcm + 5m*final})
rpin pin_src pin 10k

* IP FROM ITS BLOCKS
xfilter vdd 0 pin filtered fclk slow en elmcal_scfilt
xbias vdd 0 ipre_bias idac en elmcal_bias
vipre ipre_bias ipre 0
xpreamp vdd 0 filtered vref cal calb outp outn ipre en elmcal_preamp
xtrimdac vdd 0 t0 t1 t2 t3 t4 t5 cal outp outn idac dacen out ha hb hc elmcal_trimdac
xlatch vdd 0 outp outn strobe out outb strobeb ipre dacen elmcal_latch
xlogic vdd 0 strobeb rst_n out fclk en 0 0 t0 t1 t2 t3 t4 t5 cal calb done slow ha hb hc dacen elmcal_logic
cwoutb outb 0 2f
cwipre ipre 0 5f
cwidac idac 0 5f
cwfiltered filtered 0 3f
cout out 0 20f
.ic v(filtered)={vcm - 95m*final}

* INJECTED OFFSET
* IPRE is one twelfth of the preamp's tail and the DAC's unit is IDAC/17 with IDAC equal to
* IPRE, so offset_steps/17 of IPRE moves the threshold by about offset_steps codes.
finject outp outn vipre {offset_steps/17}

.control
set xtrtol=5
save v(vdd) v(out) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(filtered) v(vref)
tran 10n $&tstop

meas tran supply find v(vdd) at=1n
let half = supply/2

* code before and after the power-down, and DONE kept through it
let codes = vector(2)
let kept = 1
let index = 0
foreach when 5.9u 19.9u
  let code = 0
  let weight = 1
  foreach bit t0 t1 t2 t3 t4 t5
    meas tran level find v($bit) at=$when
    if level gt half
      let code = code + weight
    end
    let weight = 2*weight
  end
  let codes[index] = code
  meas tran donelevel find v(done) at=$when
  if donelevel lt half
    let kept = 0
  end
  let index = index + 1
end
let code_before = codes[0]
echo "code = $&code_before"
if codes[1] ne codes[0]
  let kept = 0
end

* the pin's filtered level at EN's rise, against its final level
meas tran level_on find v(filtered) at=$&ton
meas tran reference find v(vref) at=$&ton
let tracking_mv = 1000*(level_on - reference)
echo "filtered_at_wake_mv = $&tracking_mv"

* first strobe of 20 right decisions after EN's rise
let final = 0
if offset_steps gt 0
  let final = 1
end
let run = 0
let first = -1
let k = 0
while k lt 40
  let ts = ton + 50n + k*100n + 40n
  meas tran level find v(out) at=$&ts
  if ((level gt half) & (final gt 0)) | ((level lt half) & (final lt 1))
    let run = run + 1
  else
    let run = 0
  end
  if (run eq 20) & (first lt 0)
    let first = k - 19
  end
  let k = k + 1
end
if kept lt 1
  echo "error: the code changed or DONE fell during the power-down"
else
  if first lt 0
    echo "error: no 20 right decisions in a row within 4 us of EN's rise"
  else
    let wake_us = 1e6*(50n + first*100n + 40n)
    echo "wake_us = $&wake_us"
  end
end
.endc
.end
