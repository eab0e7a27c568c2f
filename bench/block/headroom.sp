* Bohlin headroom: Vds - Vdsat of every saturated device at rest and at full scale

.include ../harness.spice

vdd vdd 0 {vdd}
ip sense inp dc 20u
in sense inn dc 20u
idiff inn inp dc 0

.control
set num_threads=1
set worst = 100000
set worstname = none

* list the devices by instance path, nfets and pfets apart
set biasn = ( xbias.xmn0 xbias.xmn1 xbias.xmn2 xbias.xmn3 xbias.xmn4 xbias.xmn5 )
set biasp = ( xbias.xmp1 xbias.xmp2 xbias.xmp3 xbias.xmp4 xbias.xmp5 xbias.xmp6 )
set cdtan = ( xdifferencer.xmn1 xdifferencer.xmn2 xdifferencer.xmn3 xdifferencer.xmn4 xmirrors.xmda xmirrors.xmdac xmirrors.xmdb xmirrors.xmdbc xmirrors.xmsa xmirrors.xmsac xmirrors.xmfb xmirrors.xmfbc xmirrors.xmsb xmirrors.xmsbc xmirrors.xmfa xmirrors.xmfac )
set cdtap = ( xdifferencer.xmp1 xdifferencer.xmp2 xdifferencer.xmp3 xdifferencer.xmp4 xdifferencer.xmp5 xdifferencer.xmp6 xquad.xmta xquad.xmtb xquad.xmoa xquad.xmia xquad.xmob xquad.xmib xmirrors.xmpfb xmirrors.xmpfbc xmirrors.xmpxb xmirrors.xmpxbc xmirrors.xmpfa xmirrors.xmpfac xmirrors.xmpxa xmirrors.xmpxac )
set followern = ( xmn1 xmn2 xmn3 xmn4 )
set followerp = ( xmp0 xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 )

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
  let vcg_now = v(xdut.vcg)
  echo "lines at state $state: vbpm $&vbpm_now vbnm $&vbnm_now vcg $&vcg_now"

  * read the margin of each device, in mV
  foreach dev $biasn
    let margin = 1e3 * (@m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
    let vds_now = @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let vdsat_now = @m.xdut.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    echo "margin $state $dev = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
    if ( margin < $worst )
      set worst = $&margin
      set worstname = "$dev $state"
    end
  end
  foreach dev $biasp
    let margin = 1e3 * (@m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
    let vds_now = @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let vdsat_now = @m.xdut.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    echo "margin $state $dev = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
    if ( margin < $worst )
      set worst = $&margin
      set worstname = "$dev $state"
    end
  end
  foreach cdta xcdta1 xcdta2
    foreach dev $cdtan
      let margin = 1e3 * (@m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      let vds_now = @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]
      let vdsat_now = @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
      echo "margin $state {$cdta}.{$dev} = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
      if ( margin < $worst )
        set worst = $&margin
        set worstname = "{$cdta}.{$dev} $state"
      end
    end
    foreach dev $cdtap
      let margin = 1e3 * (@m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      let vds_now = @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]
      let vdsat_now = @m.xdut.{$cdta}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
      echo "margin $state {$cdta}.{$dev} = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
      if ( margin < $worst )
        set worst = $&margin
        set worstname = "{$cdta}.{$dev} $state"
      end
    end
  end
  foreach follower xfollowera xfollowerb
    foreach dev $followern
      let margin = 1e3 * (@m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
      let vds_now = @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds]
      let vdsat_now = @m.xdut.{$follower}.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
      echo "margin $state {$follower}.{$dev} = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
      if ( margin < $worst )
        set worst = $&margin
        set worstname = "{$follower}.{$dev} $state"
      end
    end
    foreach dev $followerp
      let margin = 1e3 * (@m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
      let vds_now = @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds]
      let vdsat_now = @m.xdut.{$follower}.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
      echo "margin $state {$follower}.{$dev} = $&margin mV, vds $&vds_now vdsat $&vdsat_now"
      if ( margin < $worst )
        set worst = $&margin
        set worstname = "{$follower}.{$dev} $state"
      end
    end
  end
end

echo "least margin at $worstname"
echo "headroom_mv = $worst"
.endc

.end
