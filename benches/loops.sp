RODQF loop stability: common-mode loops and DAC servos at the lowest and highest codes

vvdda vdda 0 dc {vdd}
vvddd vddd 0 dc {vdd_digital}
vpd pd 0 dc 0

* IREF: exactly 10 uA into the pin, from a cascoded source whose own 1 pF is its only shunt
iiref 0 iref dc 10u
ciref iref 0 1p

* bias, both DACs and the core, with the CM sense lines brought out for the probes
xbias iref pd vcmref ib_core ib_dacf ib_dacq ib_cmpm ib_cmpr ib_spare vdda 0 rodqf_bias
.param code = 0
vf0 f0 0 dc {vdd_digital*(code-2*floor(code/2))}
vf1 f1 0 dc {vdd_digital*(floor(code/2)-2*floor(code/4))}
vf2 f2 0 dc {vdd_digital*(floor(code/4)-2*floor(code/8))}
vf3 f3 0 dc {vdd_digital*(floor(code/8)-2*floor(code/16))}
vf4 f4 0 dc {vdd_digital*(floor(code/16)-2*floor(code/32))}
vf5 f5 0 dc {vdd_digital*(floor(code/32)-2*floor(code/64))}
vf6 f6 0 dc {vdd_digital*(floor(code/64)-2*floor(code/128))}
xdacf f0 f1 f2 f3 f4 f5 f6 pd ib_dacf vcmref vf qref vdda 0 rodqf_dac
xdacq f0 f1 f2 f3 f4 f5 f6 pd ib_dacq qref vcmref vq vdda 0 rodqf_dac_q
xcore xp xn bpp bpn lpp lpn vf vq vcmref varef ib_core pd a1 a1s a2 a2s vdda 0 rodqf_core_body

* wiring of the drawn core, from its capacitance extraction (signoff extract of rodqf_core), because
* the body that opens the CM loops is a schematic with no layout of its own
cwire_bpp bpp 0 176f
cwire_bpn bpn 0 177f
cwire_lpp lpp 0 131f
cwire_lpn lpn 0 134f
cwire_a1 a1 0 174f
cwire_a2 a2 0 155f
cwire_varef varef 0 65f
cwire_vf vf 0 112f
cwire_vq vq 0 29f

* IF side: Gin driven from a 200 ohm differential source at VCMREF
vdm dm 0 dc 0 ac 1
esp spa vcmref dm 0 0.5
esn sna vcmref dm 0 -0.5
rsp spa xp 100
rsn sna xn 100

* loads: the main comparator on LP, the next stage on BP, the comparators' bias diodes
xcmp lpp lpn cmp_out 0 pd ib_cmpm vdda 0 rodqf_comparator
xcmpr 0 0 cmpr_out 0 pd ib_cmpr vdda 0 rodqf_comparator
xnext bpp bpn nop non vf varef anext varef 0 vdda 0 rodqf_ota_in
vnop nop 0 dc 0.9
vnon non 0 dc 0.9
cnextp bpp 0 50f
cnextn bpn 0 50f
xspare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* probes: Middlebrook double injection in both CM sense lines and in each servo loop (current injection at
* the servo's output here, voltage injection through VBRK inside the DAC)
vz1 a1s a1 dc 0 ac 0
iz1 0 a1 dc 0 ac 0
vz2 a2s a2 dc 0 ac 0
iz2 0 a2 dc 0 ac 0
iinjf 0 vf dc 0 ac 0
iinjq 0 vq dc 0 ac 0
iinjv 0 xbias.vmid dc 0 ac 0

.control
set num_threads=1
let codes = vector(2)
let codes[1] = 127
let setting = 0
while setting lt 2
  let code = codes[setting]
  alterparam code = $&code
  reset
  if setting = 0
    set end = low
  else
    set end = high
  end
  op
  let vf_dc = v(vf)
  let vq_dc = v(vq)
  echo "vf_{$end} = $&vf_dc"
  echo "vq_{$end} = $&vq_dc"

  * common-mode loops
  alter vdm ac = 0
  foreach loop 1 2
    if $loop = 1
      set name = bp
    else
      set name = lp
    end
    alter vz$loop ac = 1
    ac dec 40 1e5 5e9
    let tvr = real(-v(a$loop)/v(a{$loop}s))
    let tvi = imag(-v(a$loop)/v(a{$loop}s))
    set tvplot = $curplot
    alter vz$loop ac = 0
    alter iz$loop ac = 1
    ac dec 40 1e5 5e9
    let iv = i(vz$loop)
    let ti = -(1 + iv)/iv
    let tvc = {$tvplot}.tvr + j({$tvplot}.tvi)
    let t = (tvc*ti - 1)/(tvc + ti + 2)
    alter iz$loop ac = 0
    let gain = mag(t)
    let phase = 180/pi*cph(t)
    let n = length(gain)
    let k = mean(gain gt 1)*n
    let dc_db = 20*log10(gain[0])
    echo "loop_gain_{$name}_{$end}_db = $&dc_db"
    if k lt 1
      let pm = 180
    else
      let a = k - 1
      let x = (1 - gain[a])/(gain[k] - gain[a])
      let pm = 180 + phase[a] + x*(phase[k] - phase[a])
    end
    echo "phase_margin_deg = $&pm"
    echo "pm_{$name}_{$end}_deg = $&pm"
  end

  * servos: Middlebrook double injection at VBRK, the 0 V source between each servo's output and its
  * replica's triode gates (voltage through VBRK, current into the output)
  foreach number 1 2
    if $number = 1
      set servo = f
      set dac = xdacf
    else
      set servo = q
      set dac = xdacq
    end
    alter @v.{$dac}.vbrk[acmag] = 1
    ac dec 40 1e3 1e9
    let tvr = real(-v(v$servo) / v({$dac}.vfr))
    let tvi = imag(-v(v$servo) / v({$dac}.vfr))
    set tvplot = $curplot
    alter @v.{$dac}.vbrk[acmag] = 0
    alter @iinj{$servo}[acmag] = 1
    ac dec 40 1e3 1e9
    let iv = i(v.{$dac}.vbrk)
    let ti = -(1 + iv) / iv
    let tvc = {$tvplot}.tvr + j({$tvplot}.tvi)
    let loop = (tvc * ti - 1) / (tvc + ti + 2)
    alter @iinj{$servo}[acmag] = 0
    let loopmag = mag(loop)
    let loopdeg = 180 / pi * cph(loop)
    let dc_db = 20 * log10(loopmag[0])
    echo "loop_gain_servo_{$servo}_{$end}_db = $&dc_db"
    let phase_at_ugb = -360
    if loopmag[0] gt 1
      meas ac phase_at_ugb find loopdeg when loopmag=1 fall=1
    end
    if phase_at_ugb lt -359
      * a servo held at its rail has no loop gain: reported as no margin at all
      echo "loops: servo $servo at the $end code has no unity-gain crossing"
      let pm = 0
    else
      let pm = 180 + phase_at_ugb
    end
    echo "phase_margin_deg = $&pm"
    echo "pm_servo_{$servo}_{$end}_deg = $&pm"
  end
  * VCMREF follower: T = H / (1 - H) from its closed-loop gain H
  if setting = 0
    alter @iinjv[acmag] = 1
    ac dec 40 1e3 1e10
    let follower = v(vcmref) / v(xbias.vmid)
    let loopmag = mag(follower / (1 - follower))
    let loopdeg = 180 / pi * cph(follower / (1 - follower))
    alter @iinjv[acmag] = 0
    let phase_at_ugb = -360
    meas ac phase_at_ugb find loopdeg when loopmag=1 fall=1
    if phase_at_ugb lt -359
      echo "loops: the VCMREF follower has no unity-gain crossing"
      quit 1
    end
    let pm = 180 + phase_at_ugb
    echo "phase_margin_deg = $&pm"
    echo "pm_vcmref_deg = $&pm"
  end
  alter vdm ac = 1
  let setting = setting + 1
end
.endc
.end
