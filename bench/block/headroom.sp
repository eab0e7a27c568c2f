* Bohlin headroom: Vds - Vdsat of every saturated device at rest, at full scale and under full-scale sines

.include ../harness.spice

vdd vdd 0 {vdd}
ip sense inp dc 20u
in sense inn dc 20u
* idiff sets the DC states and isine the sines; each moves both inputs
idiff inn inp dc 0
isine inn inp dc 0 sin(0 0 1meg 0)

.control
set num_threads=1
set worstdc = 100000
set worstdcname = none
set worstac = 100000
set worstacname = none

* list the devices by instance path, nfets and pfets apart
set biasn = ( xbias.xmn0 xbias.xmn1 xbias.xmn2 xbias.xmn3 xbias.xmn4 xbias.xmn5 xbias.xmn6 xbias.xmn7 )
set biasp = ( xbias.xmp1 xbias.xmp2 xbias.xmp3 xbias.xmp4 xbias.xmp5 xbias.xmp6 xbias.xmp7 xbias.xmp8 )
set cdtan = ( xdifferencer.xmn1 xdifferencer.xmn2 xdifferencer.xmn3 xdifferencer.xmn4 xmirrors.xmda xmirrors.xmdac xmirrors.xmdb xmirrors.xmdbc xmirrors.xmsa xmirrors.xmsac xmirrors.xmfb xmirrors.xmfbc xmirrors.xmsb xmirrors.xmsbc xmirrors.xmfa xmirrors.xmfac )
set cdtap = ( xdifferencer.xmp1 xdifferencer.xmp2 xdifferencer.xmp3 xdifferencer.xmp4 xdifferencer.xmp5 xdifferencer.xmp6 xquad.xmta xquad.xmtb xquad.xmoa xquad.xmia xquad.xmob xquad.xmib xmirrors.xmpfb xmirrors.xmpfbc xmirrors.xmpxb xmirrors.xmpxbc xmirrors.xmpfa xmirrors.xmpfac xmirrors.xmpxa xmirrors.xmpxac )
set followern = ( xmn1 xmn2 xmn3 xmn4 )
set followerp = ( xmp0 xmp7 xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 )

* Switches in series with the lines of the signal path must stay on, so each is read for
* Vgs - Vth - |Vds|. A gate of two switches in parallel (vbn) or a transmission gate (vbnc)
* is on while either half is, so it takes the better half at each instant. The gates are
* those of vbn, vbnc, vbncf and vbpcf, then the switch that passes CDTA2's xp copy to iout.
set firsts = ( xenable.xmns1b xenable.xmns3 xenable.xmpf1 xenable.xmnc1 xcdta2.xmirrors.xmrunn )
set firstkinds = ( n n p n n )
set seconds = ( xenable.xmns1 xenable.xmps3 xenable.xmpf1 xenable.xmnc1 xcdta2.xmirrors.xmrunn )
set secondkinds = ( n p p n n )

* step through rest (1), full scale up (2) and down (3); idiff moves both inputs
foreach state 1 2 3
  if ( $state = 1 )
    alter idiff dc = 0
  end
  if ( $state = 2 )
    alter idiff dc = 10u
  end
  if ( $state = 3 )
    alter idiff dc = -10u
  end
  op
  let iout_now = 1e6 * i(vmeas)
  let xp1_now = v(xdut.xp1)
  let z1_now = v(xdut.z1)
  let z2_now = v(xdut.z2)
  echo "iout_ua_$state = $&iout_now"
  echo "xp1_v_$state = $&xp1_now"
  echo "z1_v_$state = $&z1_now"
  echo "z2_v_$state = $&z2_now"
  let vbpm_now = v(xdut.vbpm)
  let vbnm_now = v(xdut.vbnm)
  let vbpx_now = v(xdut.vbpx)
  let vcg2_now = v(xdut.vcg2)
  let vcg_now = v(xdut.vcg)
  echo "lines at state $state: vbpm $&vbpm_now vbnm $&vbnm_now vbpx $&vbpx_now vcg2 $&vcg2_now vcg $&vcg_now"

  * read the margin of each device, in mV
  foreach dev $biasn
    let margin = 1e3 * (@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let vds_now = @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let vdsat_now = @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    echo "margin $state $dev = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
    if ( margin < $worstdc )
      set worstdc = $&margin
      set worstdcname = "$dev $state"
    end
  end
  foreach dev $biasp
    let margin = 1e3 * (@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let vds_now = @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let vdsat_now = @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    echo "margin $state $dev = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
    if ( margin < $worstdc )
      set worstdc = $&margin
      set worstdcname = "$dev $state"
    end
  end
  foreach cdta xcdta1 xcdta2
    foreach dev $cdtan
      let margin = 1e3 * (@m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      let vds_now = @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]
      let vdsat_now = @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
      echo "margin $state {$cdta}.{$dev} = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
      if ( margin < $worstdc )
        set worstdc = $&margin
        set worstdcname = "{$cdta}.{$dev} $state"
      end
    end
    foreach dev $cdtap
      let margin = 1e3 * (@m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      let vds_now = @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]
      let vdsat_now = @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
      echo "margin $state {$cdta}.{$dev} = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
      if ( margin < $worstdc )
        set worstdc = $&margin
        set worstdcname = "{$cdta}.{$dev} $state"
      end
    end
  end
  foreach follower xfollowera xfollowerb
    foreach dev $followern
      let margin = 1e3 * (@m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      let vds_now = @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]
      let vdsat_now = @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
      echo "margin $state {$follower}.{$dev} = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
      if ( margin < $worstdc )
        set worstdc = $&margin
        set worstdcname = "{$follower}.{$dev} $state"
      end
    end
    foreach dev $followerp
      let margin = 1e3 * (@m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      let vds_now = @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]
      let vdsat_now = @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
      echo "margin $state {$follower}.{$dev} = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
      if ( margin < $worstdc )
        set worstdc = $&margin
        set worstdcname = "{$follower}.{$dev} $state"
      end
    end
  end

  * read how far each switch gate is on, in mV
  foreach gate 1 2 3 4 5
    set first = $firsts[$gate]
    set firstkind = $firstkinds[$gate]
    set second = $seconds[$gate]
    set secondkind = $secondkinds[$gate]
    let onfirst = 1e3 * (@m.xdut.{$first}.msky130_fd_pr__{$firstkind}fet_g5v0d10v5[vgs] - @m.xdut.{$first}.msky130_fd_pr__{$firstkind}fet_g5v0d10v5[vth] - abs(@m.xdut.{$first}.msky130_fd_pr__{$firstkind}fet_g5v0d10v5[vds]))
    let onsecond = 1e3 * (@m.xdut.{$second}.msky130_fd_pr__{$secondkind}fet_g5v0d10v5[vgs] - @m.xdut.{$second}.msky130_fd_pr__{$secondkind}fet_g5v0d10v5[vth] - abs(@m.xdut.{$second}.msky130_fd_pr__{$secondkind}fet_g5v0d10v5[vds]))
    set better = $first
    set betterkind = $firstkind
    if ( onsecond > onfirst )
      set better = $second
      set betterkind = $secondkind
    end
    let margin = 1e3 * (@m.xdut.{$better}.msky130_fd_pr__{$betterkind}fet_g5v0d10v5[vgs] - @m.xdut.{$better}.msky130_fd_pr__{$betterkind}fet_g5v0d10v5[vth] - abs(@m.xdut.{$better}.msky130_fd_pr__{$betterkind}fet_g5v0d10v5[vds]))
    let vgs_now = @m.xdut.{$better}.msky130_fd_pr__{$betterkind}fet_g5v0d10v5[vgs]
    let vth_now = @m.xdut.{$better}.msky130_fd_pr__{$betterkind}fet_g5v0d10v5[vth]
    let vds_now = @m.xdut.{$better}.msky130_fd_pr__{$betterkind}fet_g5v0d10v5[vds]
    echo "on $state {$better} = $&margin mV, vgs $&vgs_now vth $&vth_now vds $&vds_now"
    if ( margin < $worstdc )
      set worstdc = $&margin
      set worstdcname = "$better $state"
    end
  end
end

* Save only what the sines are read by: the nodes of the budget and each device's margin terms
save i(vmeas) xdut.xp1 xdut.z1 xdut.z2
foreach dev $biasn
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
end
foreach dev $biasp
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
end
foreach cdta xcdta1 xcdta2
  foreach dev $cdtan
    save @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  end
  foreach dev $cdtap
    save @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  end
end
foreach follower xfollowera xfollowerb
  foreach dev $followern
    save @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
  end
  foreach dev $followerp
    save @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  end
end
foreach gate 1 2 3 4 5
  set first = $firsts[$gate]
  set firstkind = $firstkinds[$gate]
  set second = $seconds[$gate]
  set secondkind = $secondkinds[$gate]
  save @m.xdut.{$first}.msky130_fd_pr__{$firstkind}fet_g5v0d10v5[vgs] @m.xdut.{$first}.msky130_fd_pr__{$firstkind}fet_g5v0d10v5[vth] @m.xdut.{$first}.msky130_fd_pr__{$firstkind}fet_g5v0d10v5[vds]
  save @m.xdut.{$second}.msky130_fd_pr__{$secondkind}fet_g5v0d10v5[vgs] @m.xdut.{$second}.msky130_fd_pr__{$secondkind}fet_g5v0d10v5[vth] @m.xdut.{$second}.msky130_fd_pr__{$secondkind}fet_g5v0d10v5[vds]
end

* Run a 20 uA peak differential sine at 1 MHz (4) and 2 MHz (5) on the 20 uA common mode.
* The margins are read over the last 2 us of 6 us; a run to 10 us gave the same least margins
* to 0.01 mV, so the filter and its lines have settled by 4 us.
alter idiff dc = 0
foreach state 4 5
  if ( $state = 4 )
    alter @isine[sin] = [ 0 10u 1meg 0 ]
  end
  if ( $state = 5 )
    alter @isine[sin] = [ 0 10u 2meg 0 ]
  end
  tran 2n 6u 0 2n
  let outside = 1e6 * (time lt 4u)

  meas tran iout_mean avg i(vmeas) from=4u to=6u
  meas tran xp1_low min v(xdut.xp1) from=4u to=6u
  meas tran xp1_high max v(xdut.xp1) from=4u to=6u
  meas tran z1_low min v(xdut.z1) from=4u to=6u
  meas tran z1_high max v(xdut.z1) from=4u to=6u
  meas tran z2_low min v(xdut.z2) from=4u to=6u
  meas tran z2_high max v(xdut.z2) from=4u to=6u
  let iout_now = 1e6 * iout_mean
  echo "iout_mean_ua_$state = $&iout_now"
  echo "xp1_v_$state = $&xp1_low to $&xp1_high"
  echo "z1_v_$state = $&z1_low to $&z1_high"
  echo "z2_v_$state = $&z2_low to $&z2_high"

  * read the least margin of each device over the window, with its Vds and Vdsat there
  foreach dev $biasn
    let margin = 1e3 * (@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) + outside
    let least = minimum(margin)
    let pick = margin le least
    let vds_now = mean(pick * @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]) / mean(pick)
    let vdsat_now = mean(pick * @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) / mean(pick)
    echo "margin $state $dev = $&least mV, vds $&vds_now vdsat $&vdsat_now"
    if ( least < $worstac )
      set worstac = $&least
      set worstacname = "$dev $state"
    end
  end
  foreach dev $biasp
    let margin = 1e3 * (@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + outside
    let least = minimum(margin)
    let pick = margin le least
    let vds_now = mean(pick * @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) / mean(pick)
    let vdsat_now = mean(pick * @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) / mean(pick)
    echo "margin $state $dev = $&least mV, vds $&vds_now vdsat $&vdsat_now"
    if ( least < $worstac )
      set worstac = $&least
      set worstacname = "$dev $state"
    end
  end
  foreach cdta xcdta1 xcdta2
    foreach dev $cdtan
      let margin = 1e3 * (@m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) + outside
      let least = minimum(margin)
      let pick = margin le least
      let vds_now = mean(pick * @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]) / mean(pick)
      let vdsat_now = mean(pick * @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) / mean(pick)
      echo "margin $state {$cdta}.{$dev} = $&least mV, vds $&vds_now vdsat $&vdsat_now"
      if ( least < $worstac )
        set worstac = $&least
        set worstacname = "{$cdta}.{$dev} $state"
      end
    end
    foreach dev $cdtap
      let margin = 1e3 * (@m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + outside
      let least = minimum(margin)
      let pick = margin le least
      let vds_now = mean(pick * @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) / mean(pick)
      let vdsat_now = mean(pick * @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) / mean(pick)
      echo "margin $state {$cdta}.{$dev} = $&least mV, vds $&vds_now vdsat $&vdsat_now"
      if ( least < $worstac )
        set worstac = $&least
        set worstacname = "{$cdta}.{$dev} $state"
      end
    end
  end
  foreach follower xfollowera xfollowerb
    foreach dev $followern
      let margin = 1e3 * (@m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) + outside
      let least = minimum(margin)
      let pick = margin le least
      let vds_now = mean(pick * @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]) / mean(pick)
      let vdsat_now = mean(pick * @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]) / mean(pick)
      echo "margin $state {$follower}.{$dev} = $&least mV, vds $&vds_now vdsat $&vdsat_now"
      if ( least < $worstac )
        set worstac = $&least
        set worstacname = "{$follower}.{$dev} $state"
      end
    end
    foreach dev $followerp
      let margin = 1e3 * (@m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) + outside
      let least = minimum(margin)
      let pick = margin le least
      let vds_now = mean(pick * @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]) / mean(pick)
      let vdsat_now = mean(pick * @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]) / mean(pick)
      echo "margin $state {$follower}.{$dev} = $&least mV, vds $&vds_now vdsat $&vdsat_now"
      if ( least < $worstac )
        set worstac = $&least
        set worstacname = "{$follower}.{$dev} $state"
      end
    end
  end
  foreach gate 1 2 3 4 5
    set first = $firsts[$gate]
    set firstkind = $firstkinds[$gate]
    set second = $seconds[$gate]
    set secondkind = $secondkinds[$gate]
    let onfirst = 1e3 * (@m.xdut.{$first}.msky130_fd_pr__{$firstkind}fet_g5v0d10v5[vgs] - @m.xdut.{$first}.msky130_fd_pr__{$firstkind}fet_g5v0d10v5[vth] - abs(@m.xdut.{$first}.msky130_fd_pr__{$firstkind}fet_g5v0d10v5[vds]))
    let onsecond = 1e3 * (@m.xdut.{$second}.msky130_fd_pr__{$secondkind}fet_g5v0d10v5[vgs] - @m.xdut.{$second}.msky130_fd_pr__{$secondkind}fet_g5v0d10v5[vth] - abs(@m.xdut.{$second}.msky130_fd_pr__{$secondkind}fet_g5v0d10v5[vds]))
    let secondbetter = onsecond gt onfirst
    let margin = onfirst + secondbetter * (onsecond - onfirst) + outside
    let least = minimum(margin)
    let pick = margin le least
    set better = $first
    set betterkind = $firstkind
    if ( mean(pick * secondbetter) > 0.5 * mean(pick) )
      set better = $second
      set betterkind = $secondkind
    end
    let vgs_now = mean(pick * @m.xdut.{$better}.msky130_fd_pr__{$betterkind}fet_g5v0d10v5[vgs]) / mean(pick)
    let vth_now = mean(pick * @m.xdut.{$better}.msky130_fd_pr__{$betterkind}fet_g5v0d10v5[vth]) / mean(pick)
    let vds_now = mean(pick * @m.xdut.{$better}.msky130_fd_pr__{$betterkind}fet_g5v0d10v5[vds]) / mean(pick)
    echo "on $state {$better} = $&least mV, vgs $&vgs_now vth $&vth_now vds $&vds_now"
    if ( least < $worstac )
      set worstac = $&least
      set worstacname = "$better $state"
    end
  end
end

* name the least margin at DC, under the sines and overall
set worst = $worstdc
set worstname = "$worstdcname"
if ( $worstac < $worstdc )
  set worst = $worstac
  set worstname = "$worstacname"
end
echo "least dc margin at $worstdcname"
echo "least ac margin at $worstacname"
echo "least margin at $worstname"
echo "headroom_dc_mv = $worstdc"
echo "headroom_ac_mv = $worstac"
echo "headroom_mv = $worst"
.endc

.end
