lepcurve loadstep: VREF under the ADC's reference load, a source and a sink step
.include spice/lepcurve.spice

Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply VDD 1
Vrange range_drive 0 pwl(0 0 10u {full_range*vdd})
Rrange range_drive RANGE 1k
Vdigital digital_supply 0 pwl(0 0 10u {vddd})
Rdigital digital_supply VDDD 1
Vpd pd_drive 0 0
Rpd pd_drive PD 1k
Xdut VDD 0 VDDD RANGE PD VREF lepcurve
Cload VREF 0 10p

* One conversion draws 20 pC within 2 us. The source step takes current out of
* VREF and the sink step pushes it in, one period at 10 kS/s apart.
Isource VREF 0 pwl(0 0 300u 0 300.02u 10u 302u 10u 302.02u 0)
Isink 0 VREF pwl(0 0 400u 0 400.02u 10u 402u 10u 402.02u 0)

.save v(VREF) i(Vsupply)
.control
tran 0.1u 500u 0 0.1u
let idd_ua = -i(Vsupply)[length(time) - 1]*1e6
let running = idd_ua gt 1
if running eq 0
  echo "core carries no current: idd $&idd_ua uA"
end

* settled VREF before the steps
let settled = -1
let early = -1
let valid = 0
if running
  meas tran settled avg v(VREF) from=295u to=299.9u
  meas tran early avg v(VREF) from=250u to=255u
  let band = 1e-3*settled
  let valid = (settled gt 0) and (early gt 0) and (abs(settled - early) lt band/4)
  if valid eq 0
    echo "no settled VREF before the steps: $&early V at 250 us, $&settled V at 300 us"
  end
end

* extremes
if valid
  let low = 1e3
  let high = -1e3
  let lowest = 1e3
  meas tran low min v(VREF) from=300u to=500u
  meas tran high max v(VREF) from=300u to=500u
  meas tran lowest min v(VREF) from=300u to=500u
  let valid = (low lt 999) and (high gt -999) and (lowest lt 999)
  if valid eq 0
    echo "no extremes found during the steps"
  end
end

* recovery
* Each edge is followed until the next one, and the return into the band is
* interpolated between the last sample outside it and the next. A leading
* edge whose pulse ends with VREF still outside the band has not recovered
* before the trailing edge, so the trailing edge's recovery is added to the
* pulse width.
if valid
  let error = abs(v(VREF) - settled)
  let outside = error gt band
  let index = vector(length(time))
  let edges = vector(4)
  let edges[0] = 300u
  let edges[1] = 302u
  let edges[2] = 400u
  let edges[3] = 402u
  let ends = vector(4)
  let ends[0] = 302u
  let ends[1] = 400u
  let ends[2] = 402u
  let ends[3] = 500u
  let recover = vector(4)
  let k = 0
  while k lt 4
    let window = outside*(time ge edges[k])*(time lt ends[k])
    let recover[k] = 0
    if vecmax(window) gt 0
      let last = vecmax(index*window)
      let recover[k] = ends[k] - edges[k]
      if last lt length(time) - 1
        let back = time[last] + (time[last + 1] - time[last])*(error[last] - band)/(error[last] - error[last + 1])
        let recover[k] = back - edges[k]
      end
    end
    let k = k + 1
  end
  let k = 0
  while k lt 4
    let open = vecmax(outside*(time ge ends[k] - 0.11u)*(time lt ends[k]))
    if open gt 0
      let recover[k] = recover[k + 1] + ends[k] - edges[k]
    end
    let k = k + 2
  end
  let recover = recover*1e6
  let recover_us = vecmax(recover)
  let droop_mv = (settled - low)*1e3
  let rise_mv = (high - settled)*1e3
  let vref_min_v = lowest
  let source_on = recover[0]
  let source_off = recover[1]
  let sink_on = recover[2]
  let sink_off = recover[3]
  echo "settled_v = $&settled"
  echo "recover_source_on_us = $&source_on"
  echo "recover_source_off_us = $&source_off"
  echo "recover_sink_on_us = $&sink_on"
  echo "recover_sink_off_us = $&sink_off"
  echo "recover_us = $&recover_us"
  echo "droop_mv = $&droop_mv"
  echo "rise_mv = $&rise_mv"
  echo "vref_min_v = $&vref_min_v"

  * the curve, into the run folder for the datasheet
  set wr_singlescale
  set wr_vecnames
  wrdata loadstep.data v(VREF)
end
.endc
.end
