RODQF core two-tone intermodulation at the centre setting

vdd vdda 0 {vdd}
vcm vcmref 0 0.9
vpd pd 0 0
ib vdda ibias 10u
vf vf 0 1.0
vq vq 0 1.0

* 200 ohm differential source, two tones of 50 mV peak at 39.5 and 40.5 MHz
vdm dm t1 dc 0 ac 1
vt1 t1 t2 dc 0 sin(0 50m 39.5e6)
vt2 t2 0 dc 0 sin(0 50m 40.5e6)
esa spa vcmref dm 0 0.5
esb sna vcmref dm 0 -0.5
rsp spa xp 100
rsn sna xn 100

xcore xp xn bpp bpn lpp lpn vf vq vcmref varef ibias pd vdda 0 rodqf_core

* next stage on BP, comparator input on LP
xnext bpp bpn nop non vf varef anext varef 0 vdda 0 rodqf_ota_in
vnop nop 0 0.9
vnon non 0 0.9
cbp bpp 0 50f
cbn bpn 0 50f
clp lpp 0 30f
cln lpn 0 30f

.include core_centre.inc

.control
set num_threads=1
save bpp bpn

* 1 us to settle (12 envelope time constants), then 2 us, which holds whole
* cycles of every tone and product on a 0.5 MHz grid
tran 0.1n 3u 1u
linearize bpp bpn
let out = v(bpp) - v(bpn)
let tt = time
* direct DFT at each frequency over whole cycles
let low3 = 2*sqrt(mean(out*cos(2*pi*38.5e6*tt))^2 + mean(out*sin(2*pi*38.5e6*tt))^2)
let tone1 = 2*sqrt(mean(out*cos(2*pi*39.5e6*tt))^2 + mean(out*sin(2*pi*39.5e6*tt))^2)
let tone2 = 2*sqrt(mean(out*cos(2*pi*40.5e6*tt))^2 + mean(out*sin(2*pi*40.5e6*tt))^2)
let high3 = 2*sqrt(mean(out*cos(2*pi*41.5e6*tt))^2 + mean(out*sin(2*pi*41.5e6*tt))^2)
let tone_mv = 1e3*tone1
echo "bp_tone_mv = $&tone_mv"
compose products values $&low3 $&high3
compose tones values $&tone1 $&tone2
let im3 = 20*log10(vecmax(products)/vecmin(tones))
let im3_low = 20*log10(low3/tone1)
let im3_high = 20*log10(high3/tone2)
echo "im3_low_dbc = $&im3_low"
echo "im3_high_dbc = $&im3_high"
if $found = 1
  echo "im3_dbc = $&im3"
else
  echo "centre search did not converge, so im3_dbc is not printed"
end
.endc
.end
