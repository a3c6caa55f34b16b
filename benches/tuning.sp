tuning of the carrier over the bank code
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

.param code=0
.csparam sampled={MC_MM_SWITCH}
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

* enabled and driving from the operating point, so no enable transient is simulated
ven en_drive 0 {vdd}
vdata data_drive 0 {vdd}
vdone done_drive 0 {vdd}
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

* A kick of 0.6 pC (about 0.7 V across the tank) starts the carrier near its settled
* amplitude. An oscillating tank sits about 0.17 V above its operating point in common
* mode, and the coupling capacitors would carry that step into the core's gates and the
* middle nodes of the bank and the loop MIMs, which settle through their bias resistors
* for some 20 ns. So each code starts with its tank held at the common mode that it
* oscillates at (tank_cm, by .ic) and is kicked at once, and its carrier is flat from
* about 5 ns; the post measures from 6 ns and checks both envelope and frequency.
.param tank_cm=0
.param kick_at=1e-9
ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 {kick_at} 0 {kick_at+1e-11} 60m {kick_at+2e-11} 0)
.ic v(xdut.xtx.outp)={tank_cm} v(xdut.xtx.outn)={tank_cm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The common mode at codes 0 and 63 from 10 ns runs started at the operating point
* and kicked at 1 ns; between them it is interpolated over the code.
foreach code 0 63
  alterparam code = $code
  alterparam kick_at = 1e-9
  reset
  op
  let operating_cm = v(xdut.xtx.outp)
  alterparam tank_cm = $&operating_cm
  reset
  save xdut.xtx.outp xdut.xtx.outn
  tran 4p 10n 5n 4p
  let oscillating_cm = mean(v(xdut.xtx.outp) + v(xdut.xtx.outn)) / 2
  set tank_cm_c{$code} = "$&oscillating_cm"
  destroy all
end
alterparam kick_at = 2e-11

* carrier only
foreach code 1 2 3 4 7 8 15 16 31 32
  let code_cm = $tank_cm_c0 + ($tank_cm_c63 - $tank_cm_c0) * $code / 63
  alterparam tank_cm = $&code_cm
  alterparam code = $code
  reset
  save xdut.xtx.outp xdut.xtx.outn
  tran 4p 18n 5n 4p
  let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
  wrdata tuning_c{$code}.txt vd
  destroy all
end

* ends of the band, with four prescaler periods in a nominal run
* Mismatch samples judge only the steps, so they skip the prescaler record.
foreach code 0 63
  let code_cm = $tank_cm_c0 + ($tank_cm_c63 - $tank_cm_c0) * $code / 63
  alterparam tank_cm = $&code_cm
  alterparam code = $code
  reset
  if sampled
    save xdut.xtx.outp xdut.xtx.outn
    tran 4p 18n 5n 4p
    let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
    wrdata tuning_c{$code}.txt vd
  else
    save xdut.xtx.outp xdut.xtx.outn div vdd xdut.xtx.vhigh xdut.xtx.tail_osc xdut.xtx.tail_drv xdut.xtx.key xdut.xtx.key_drv
    save xdut.xtx.xosc.gate1 xdut.xtx.xosc.gate2 xdut.xtx.loopp xdut.xtx.loopn xdut.xtx.xdriver.on2 xdut.xtx.xdriver.on3 xdut.xtx.xdriver.on4 xdut.xtx.xdriver.on5
    save xdut.xtx.xdriver.gaten1 xdut.xtx.xdriver.gaten2 xdut.xtx.xdriver.gatep1 xdut.xtx.xdriver.gatep2
    save xdut.xtx.xdriver.gateb1 xdut.xtx.xdriver.gateb2 xdut.xtx.xdriver.bufp xdut.xtx.xdriver.bufn xdut.xtx.tail_buf
    save xdut.xtx.xbank.sp0 xdut.xtx.xbank.sp1 xdut.xtx.xbank.sp2 xdut.xtx.xbank.sp3 xdut.xtx.xbank.sp4 xdut.xtx.xbank.sp5
    save xdut.xtx.xbank.sn0 xdut.xtx.xbank.sn1 xdut.xtx.xbank.sn2 xdut.xtx.xbank.sn3 xdut.xtx.xbank.sn4 xdut.xtx.xbank.sn5
    save xdut.xtx.xbank.g0 xdut.xtx.xbank.g1 xdut.xtx.xbank.g2 xdut.xtx.xbank.g3 xdut.xtx.xbank.g4 xdut.xtx.xbank.g5
    save xdut.xtx.xdriver.sw2p xdut.xtx.xdriver.sw3p xdut.xtx.xdriver.sw4p xdut.xtx.xdriver.sw5p
    save xdut.xtx.xdriver.sw2n xdut.xtx.xdriver.sw3n xdut.xtx.xdriver.sw4n xdut.xtx.xdriver.sw5n
    tran 4p 38n 5n 4p
    let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
    let vdiv = v(div)
    wrdata tuning_c{$code}.txt vd vdiv

    * largest voltage across a gate oxide of the bank, the core and the driver
    let bank_oxide = 0
    foreach bit 0 1 2 3 4 5
      foreach side p n
        let device = vecmax(abs(v(xdut.xtx.xbank.s{$side}{$bit}) - v(xdut.xtx.xbank.g{$bit})))
        let bank_oxide = (bank_oxide + device + abs(bank_oxide - device)) / 2
      end
    end
    let core_oxide = vecmax(abs(v(xdut.xtx.outp) - v(xdut.xtx.outn)))
    foreach across v(xdut.xtx.xosc.gate1)-v(xdut.xtx.outp) v(xdut.xtx.xosc.gate1)-v(xdut.xtx.tail_osc) v(xdut.xtx.xosc.gate2)-v(xdut.xtx.outn) v(xdut.xtx.xosc.gate2)-v(xdut.xtx.tail_osc) v(vdd)-v(xdut.xtx.outn) v(vdd)-v(xdut.xtx.outp) v(xdut.xtx.key)-v(xdut.xtx.xosc.gate1) v(xdut.xtx.key)-v(xdut.xtx.xosc.gate2)
      let device = vecmax(abs($across))
      let core_oxide = (core_oxide + device + abs(core_oxide - device)) / 2
    end
    let driver_oxide = 0
    foreach across v(xdut.xtx.xdriver.gateb1)-v(xdut.xtx.xdriver.bufn) v(xdut.xtx.xdriver.gateb1)-v(xdut.xtx.tail_buf) v(xdut.xtx.xdriver.gateb2)-v(xdut.xtx.xdriver.bufp) v(xdut.xtx.xdriver.gateb2)-v(xdut.xtx.tail_buf) v(xdut.xtx.outp) v(xdut.xtx.outn) v(xdut.xtx.xdriver.gaten1)-v(xdut.xtx.loopp) v(xdut.xtx.xdriver.gaten1)-v(xdut.xtx.tail_drv) v(xdut.xtx.xdriver.gaten2)-v(xdut.xtx.loopn) v(xdut.xtx.xdriver.gaten2)-v(xdut.xtx.tail_drv) v(xdut.xtx.xdriver.gatep1)-v(xdut.xtx.loopp) v(xdut.xtx.xdriver.gatep1)-v(vdd) v(xdut.xtx.xdriver.gatep2)-v(xdut.xtx.loopn) v(xdut.xtx.xdriver.gatep2)-v(vdd) v(xdut.xtx.loopp)-v(xdut.xtx.key_drv) v(xdut.xtx.loopn)-v(xdut.xtx.key_drv) v(xdut.xtx.vhigh)-v(xdut.xtx.key_drv) v(xdut.xtx.outp)-v(xdut.xtx.key) v(xdut.xtx.outn)-v(xdut.xtx.key)
      let device = vecmax(abs($across))
      let driver_oxide = (driver_oxide + device + abs(driver_oxide - device)) / 2
    end
    foreach bit 2 3 4 5
      foreach side p n
        let device = vecmax(abs(v(xdut.xtx.xdriver.sw{$bit}{$side}) - v(xdut.xtx.xdriver.on{$bit})))
        let driver_oxide = (driver_oxide + device + abs(driver_oxide - device)) / 2
      end
    end
    echo "bank_oxide_c{$code}_v = $&bank_oxide"
    echo "core_oxide_c{$code}_v = $&core_oxide"
    echo "driver_oxide_c{$code}_v = $&driver_oxide"
    let larger = (bank_oxide + core_oxide + abs(bank_oxide - core_oxide)) / 2
    let larger = (larger + driver_oxide + abs(larger - driver_oxide)) / 2
    set oxide_c{$code} = "$&larger"
  end
  destroy all
end

if sampled = 0
  let oxide_v = ($oxide_c0 + $oxide_c63 + abs($oxide_c0 - $oxide_c63)) / 2
  echo "oxide_v = $&oxide_v"
end
.endc
.end
