volant-conveyor loop: return ratios of the outer loop, both conveyors and REF, n = 0 and 15
* The macro's analog part, with Tian's probe between each loop's driving and sensing ports:
* a 0 V source from the driving to the sensing side and a current source into the sensing side.
* VR at the top and at the low end of its range; CCII2's follower also with CLAMP high, as it
* runs during the wake-up interval.
.include $ROOT/ip/volant.spice
.include $ROOT/benches/fixture.spice
.param n=15 top=1 vr_low=0 vr={top*vdd+(1-top)*vr_low} clamp=0 probe=1 mode=0

Iin mid iin dc 0
Vpd pd_src 0 0
Vclk clk_src 0 0
Vclamp clamp_src 0 {clamp*vdd}
Xbclamp clamp_seq clamp_src vbench 0 sg13g2_buf_1
Xdut vdd 0 vddo iref iin iout vr g0 g1 g2 g3 pd clk clamp_seq clk_gated
+ x1_s z1 ref ref_s x2_d x2_s x2 volant_analog

* probes: 1 outer loop at X2, 2 CCII1 at its sense, 3 CCII2 at its sense, 4 REF at its sense
* Each conveyor's own loop is taken with Z1 held at AC ground, which opens the outer loop
* around it; otherwise the return ratio at the sense is the outer loop's, with its sign.
Cz1 z1 0 {max(probe == 2, probe == 3) * 1 + 1e-18}
Vp1 x2 x2_d dc 0 ac {(probe == 1) * (mode == 0)}
Ip1 0 x2 dc 0 ac {(probe == 1) * (mode == 1)}
Vp2 x1_s iin dc 0 ac {(probe == 2) * (mode == 0)}
Ip2 0 x1_s dc 0 ac {(probe == 2) * (mode == 1)}
Vp3 x2_s x2_d dc 0 ac {(probe == 3) * (mode == 0)}
Ip3 0 x2_s dc 0 ac {(probe == 3) * (mode == 1)}
Vp4 ref_s ref dc 0 ac {(probe == 4) * (mode == 0)}
Ip4 0 ref_s dc 0 ac {(probe == 4) * (mode == 1)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* cases: 0 VR top, 1 VR low, 2 CLAMP high (CCII2 only); files loop_PROBE_CODE[_CASE]_MODE.txt
foreach case 0 1 2
  alterparam top = 1
  alterparam clamp = 0
  set suffix = ""
  set probes = ( 1 2 3 4 )
  if $case = 1
    alterparam top = 0
    set suffix = "_low"
  end
  if $case = 2
    alterparam clamp = 1
    set suffix = "_clamp"
    set probes = ( 3 )
  end
  foreach code 0 15
    alterparam n = $code
    foreach probe $probes
      foreach mode 0 1
        alterparam probe = $probe
        alterparam mode = $mode
        reset
        ac dec 20 10k 2g
        if $probe = 1
          wrdata loop_1_{$code}{$suffix}_{$mode}.txt v(x2_d) v(x2) i(vp1)
        end
        if $probe = 2
          wrdata loop_2_{$code}{$suffix}_{$mode}.txt v(iin) v(x1_s) i(vp2)
        end
        if $probe = 3
          wrdata loop_3_{$code}{$suffix}_{$mode}.txt v(x2_d) v(x2_s) i(vp3)
        end
        if $probe = 4
          wrdata loop_4_{$code}{$suffix}_{$mode}.txt v(ref) v(ref_s) i(vp4)
        end
      end
    end
  end
end
.endc
.end
