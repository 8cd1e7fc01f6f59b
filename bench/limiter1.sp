limiter1 block bench
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
.param q1level=1 q0level=0
vq1 q1 0 {q1level*vdd}
vq0 q0 0 {q0level*vdd}

* REFERENCES
iib aux ib 20u
iib_next aux ib_next 20u

* TIA LEVEL
* A diode replica of the TIA gain device sets vtia and vref.
itia aux vtia 1.5m
xtia vtia vtia 0 0 sg13_lv_nmos w=24u l=0.13u ng=12 as=7.2p ad=7.2p ps=48.6u pd=48.6u

* DIFFERENTIAL DRIVE
vsignal_p drive_p vtia dc 0 ac 0.5
vsignal_n drive_n vtia dc 0 ac -0.5
rsource_p drive_p inp 200 ; TIA output
rsource_n drive_n inn 200 ; offset loop output

xdut vdd 0 inp inn outp outn ib q1 q0 limiter1

* NEXT STAGE
* limiter2 itself is the load, and its outputs carry the buffer estimate.
xnext aux 0 outp outn next_p next_n ib_next q1 q0 limiter2
cnext_p next_p 0 25f
cnext_n next_n 0 25f

.save v(vdd) v(outp) v(outn) v(drive_p) v(drive_n) v(vtia) i(vdd)

.control
setplot const
let drop_max = 0
let drop_min = 10
foreach setting 0 1 2 3
  if $setting = 0
    alterparam q1level = 0
    alterparam q0level = 0
  end
  if $setting = 1
    alterparam q1level = 0
    alterparam q0level = 1
  end
  if $setting = 2
    alterparam q1level = 1
    alterparam q0level = 0
  end
  if $setting = 3
    alterparam q1level = 1
    alterparam q0level = 1
  end
  reset
  op
  let drop_p = v(vdd) - v(outp)
  let drop_n = v(vdd) - v(outn)
  let const.drop_max = max(const.drop_max, max(drop_p, drop_n))
  let const.drop_min = min(const.drop_min, min(drop_p, drop_n))
  if $setting = 2
    let idd = -i(vdd) * 1e3
    echo "lim1_idd_ma = $&idd"
  end
  ac dec 40 1e6 40e9
  let gain = mag(v(outp) - v(outn)) / mag(v(drive_p) - v(drive_n))
  let gain_db = db(gain)
  let gain_dc = gain[0]
  let corner_db = gain_db[0] - 3
  let lim1_f3db_hz_q$setting = 0
  meas ac lim1_f3db_hz_q$setting when gain_db = corner_db fall = 1
  let peak_db = vecmax(gain_db) - gain_db[0]
  let bandwidth_ghz = lim1_f3db_hz_q$setting / 1e9
  echo "lim1_gain_q$setting = $&gain_dc"
  echo "lim1_bw_ghz_q$setting = $&bandwidth_ghz"
  echo "lim1_peak_db_q$setting = $&peak_db"
end
let drop_max_mv = const.drop_max * 1e3
let drop_min_mv = const.drop_min * 1e3
echo "lim1_drop_mv = $&drop_max_mv"
echo "lim1_drop_min_mv = $&drop_min_mv"
.endc
.end
