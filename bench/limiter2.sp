limiter2 block bench
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
.param q1level=1 q0level=0
vq1 q1 0 {q1level*vdd}
vq0 q0 0 {q0level*vdd}

* REFERENCES
iib aux ib 20u

* DIFFERENTIAL DRIVE
* The common mode sits where limiter1 holds its outputs.
vlevel level 0 {vdd-0.24}
vsignal_p drive_p level dc 0 ac 0.5
vsignal_n drive_n level dc 0 ac -0.5
rsource_p drive_p inp 200 ; limiter1 output
rsource_n drive_n inn 200 ; limiter1 output

xdut vdd 0 inp inn outp outn ib q1 q0 limiter2

* NEXT STAGE
* buffer input pair estimate, 20 fF gate and 5 fF wire a side
cnext_p outp 0 25f
cnext_n outn 0 25f

.save v(vdd) v(outp) v(outn) v(drive_p) v(drive_n) i(vdd)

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
    echo "lim2_idd_ma = $&idd"
  end
  ac dec 40 1e6 40e9
  let gain = mag(v(outp) - v(outn)) / mag(v(drive_p) - v(drive_n))
  let gain_db = db(gain)
  let gain_dc = gain[0]
  let corner_db = gain_db[0] - 3
  let lim2_f3db_hz_q$setting = 0
  meas ac lim2_f3db_hz_q$setting when gain_db = corner_db fall = 1
  let peak_db = vecmax(gain_db) - gain_db[0]
  let bandwidth_ghz = lim2_f3db_hz_q$setting / 1e9
  echo "lim2_gain_q$setting = $&gain_dc"
  echo "lim2_bw_ghz_q$setting = $&bandwidth_ghz"
  echo "lim2_peak_db_q$setting = $&peak_db"
end
let drop_max_mv = const.drop_max * 1e3
let drop_min_mv = const.drop_min * 1e3
echo "lim2_drop_mv = $&drop_max_mv"
echo "lim2_drop_min_mv = $&drop_min_mv"
.endc
.end
