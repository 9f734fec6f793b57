* Vitane op-amp pair device noise
* One input-pair device in weak inversion at 1.5 uA, gate on a stiff source, drain current read
* through a 1 V/A sense. PSP splits the channel's white noise into idid and igig, and their sum is
* what 2 q ID gives. Run by hand from the project's root: ngspice -b benches/pair_noise.sp

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

vgate gate 0 dc 0.3 ac 1
vdrain supply 0 dc 0.6
vmeter supply drain dc 0
xpair drain gate 0 0 sg13_lv_nmos w=40u l=8u ng=8
hsense current 0 vmeter 1

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
set num_threads=1

* gate for the pair's 1.5 uA, by bisection
let target = 1.5e-6
let low = 0.1
let high = 0.6
repeat 40
  let middle = (low + high) / 2
  alter vgate dc = middle
  op
  if i(vmeter) > target
    let high = middle
  else
    let low = middle
  end
end
let drain_ua = i(vmeter) * 1e6
let gm_over_id = @n.xpair.nsg13_lv_nmos[gm] / i(vmeter)
let shot_fa = sqrt(2 * 1.602e-19 * i(vmeter)) * 1e15
echo "drain_ua = $&drain_ua"
echo "gm_over_id = $&gm_over_id"
echo "two_q_id_fa_rthz = $&shot_fa"

* white noise at 10 MHz, above the flicker corner
noise v(current) vgate lin 1 10meg 10meg 1
let idid_fa = onoise_n.xpair.nsg13_lv_nmos_idid * 1e15
let igig_fa = onoise_n.xpair.nsg13_lv_nmos_igig * 1e15
let channel_fa = sqrt(idid_fa^2 + igig_fa^2)
echo "idid_fa_rthz = $&idid_fa"
echo "igig_fa_rthz = $&igig_fa"
echo "channel_fa_rthz = $&channel_fa"
.endc
.end
