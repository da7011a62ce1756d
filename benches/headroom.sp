* ALFIT headroom: least Vds - Vdsat of every MOS device of every block at codes 0 and 31, in both modes
.include fixture.inc

.control
* device list
* The names come from the expanded netlist, so a device added to any block is
* checked without touching this bench.
listing expand > headroom_listing.txt
set devices = ( `grep -o "m[.]xdut[.][a-z0-9_.]*" headroom_listing.txt` )
set device_count = $#devices
echo "devices found: $device_count"

* In lowpass the buffer follows v1 and the idle plates move, so each code is
* taken in both modes, the lowpass figures named lowpass_*.
set prefix = ""
set signal_peak = 0.057
foreach mode bandpass lowpass
  strcmp other_mode $mode "lowpass"
  if $other_mode = 0
    * V2 peaks at 62 mV for 100 mVpp at out at a third of the cutoff
    alterparam lp = 1
    set prefix = lowpass_
    set signal_peak = 0.062
  end
  foreach trial_code 0 31
    set trial = $trial_code
    .include set_code.inc
    op
    let rail = v(vdd)
    set checked_all = 0
    set broken = 0
    set least_all = 10
    set least_all_device = none

    foreach block xcore xbuffer xbias xdac
      * The core and the buffer carry the signal, so their devices lose the
      * largest signal peak on a core node (V2 at 100 mVpp out). The bias
      * and the DAC carry only DC and get no allowance.
      let allowance = 0
      strcmp not_core $block "xcore"
      strcmp not_buffer $block "xbuffer"
      if $not_core = 0 | $not_buffer = 0
        let allowance = $signal_peak
      end

      set least = 10
      set least_device = none
      set checked = 0
      set excluded = 0
      foreach device $devices
        strstr in_block $device ".{$block}."
        if $in_block >= 0
          let checked_all = $checked_all + 1
          set checked_all = "$&checked_all"
          let vgs = @{$device}[vgs]
          let vbs = @{$device}[vbs]
          let vth = @{$device}[vth]
          let vds = @{$device}[vds]
          let vdsat = abs(@{$device}[vdsat])

          * Extraction may write a device with drain and source swapped, and the
          * model then gives vgs and vbs against its drain. Take them against
          * the lower terminal, which is the real source.
          if vds < 0
            let vgs = vgs - vds
            let vbs = vbs - vds
            let vds = -vds
          end

          * Devices meant to run out of saturation are left out by these rules,
          * each logged with its reason. The model gives PMOS values with the
          * sign turned, so one set of tests serves both types.
          if vgs < vth - 0.2
            * off: start-up injectors, steering and dump switches on their off side
            echo "$mode code $trial_code: $device left out, off"
            let excluded = $excluded + 1
            set excluded = "$&excluded"
          else
            if vgs - vbs > rail - 0.05
              * gate at the far rail: switches on their on side, start-up pull-ups
              echo "$mode code $trial_code: $device left out, gate at the far rail"
              let excluded = $excluded + 1
              set excluded = "$&excluded"
            else
              if vds < 0.25*vdsat
                * A closed switch carries a current set elsewhere, such as the
                * start-up sense device holding its pull-up low.
                echo "$mode code $trial_code: $device left out, closed switch"
                let excluded = $excluded + 1
                set excluded = "$&excluded"
              else
                let margin = vds - vdsat - allowance
                if margin < $least
                  set least = "$&margin"
                  set least_device = $device
                end
                let checked = $checked + 1
                set checked = "$&checked"
              end
            end
          end
        end
      end

      * A block with no device in saturation means the list or the bias is
      * broken, and the run must not pass.
      if $checked eq 0
        echo "$mode code $trial_code: no device of $block checked"
        set broken = 1
      else
        let {$prefix}headroom_{$block}_mv = 1000*$least
        echo "$mode code $trial_code: $block least margin at $least_device, $checked devices checked, $excluded left out"
        print {$prefix}headroom_{$block}_mv
        if $least < $least_all
          set least_all = $least
          set least_all_device = $least_device
        end
      end
    end

    * every device must belong to one block
    if $checked_all ne $device_count
      echo "$mode code $trial_code: $checked_all of $device_count devices lie in a listed block"
      set broken = 1
    end
    if $device_count eq 0
      set broken = 1
    end

    if $broken eq 0
      let {$prefix}headroom_mv = 1000*$least_all
      echo "$mode code $trial_code: least margin at $least_all_device"
      print {$prefix}headroom_mv
    else
      echo "$mode code $trial_code: headroom not measured"
    end
  end
end
.endc
.end
