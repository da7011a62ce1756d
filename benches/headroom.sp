* ALFIT headroom: least Vds - Vdsat of every OTA device at codes 0 and 31
.include fixture.inc

.control
* The operating point is taken less 57 mV, the largest signal peak on any
* core node (V2 at 100 mVpp out), so the figure holds at the signal peak.
foreach trial_code 0 31
  set trial = $trial_code
  .include set_code.inc
  op
  set least = 10
  set least_device = none
  foreach ota xota1 xota2 xota3 xota4
    foreach device xin_p1 xin_p2 xin_p3 xin_p4 xin_p5 xin_n1 xin_n2 xin_n3 xin_n4 xin_n5 xtail1 xtail2 xtail3 xtail4 xtail5 xtail6 xtail7 xtail8
      let margin = abs(@m.xdut.xcore.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
      if margin < $least
        set least = "$&margin"
        set least_device = "{$ota}.{$device}"
      end
    end
    foreach device xload_d1 xload_d2 xload_o1 xload_o2
      let margin = abs(@m.xdut.xcore.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
      if margin < $least
        set least = "$&margin"
        set least_device = "{$ota}.{$device}"
      end
    end
  end
  let headroom_mv = 1000*($least - 0.057)
  echo "code $trial_code: least margin at $least_device"
  print headroom_mv
end
.endc
.end
