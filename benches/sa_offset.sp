sense amplifier input offset by bisection
.param dv=0 common=8

.include ip/sense_amp.sp
xsense bl blb wen sae out outb vdd vss sense_amp
xprecharge bl blb preb vdd precharge
cbl bl vss 20f
cblb blb vss 20f

* supply and controls
vdd vdd 0 {vdd}
vss vss 0 0
vpreb preb_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
rpreb preb_in preb 1k
vwen wen_in 0 0
rwen wen_in wen 1k
vsae sae_in 0 pwl(0 0 1.6n 0 1.7n {vdd})
rsae sae_in sae 1k

* differential of dv percent of vdd around a common drop of 8 percent
vbl bl_in 0 pwl(0 {vdd} 0.7n {vdd} 0.8n {vdd*(1-common/100+dv/200)})
rbl bl_in bl 1k
vblb blb_in 0 pwl(0 {vdd} 0.7n {vdd} 0.8n {vdd*(1-common/100-dv/200)})
rblb blb_in blb 1k

.control
set num_threads=1
save v(out) v(outb)

* out falls when the latch reads bl above blb, so the boundary lies between low and high
setplot const
let low = -15
let high = 15
repeat 12
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 5p 2.6n
  let last = length(time) - 1
  let one = v(out)[last] lt v(outb)[last]
  set reads_one = $&one
  setplot const
  destroy all
  if $reads_one
    let high = middle
  else
    let low = middle
  end
end

let offset = (low + high) / 2
echo "offset_pct = $&offset"
.endc
.end
