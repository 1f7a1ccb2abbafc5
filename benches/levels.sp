* sha levels in acquisition and in hold at +FS and -FS
.param vcm=2.0 amp=0.5 ibias=50u side=1

VDD vdd 0 {vdd}
VSS vss 0 0
* the reference current comes from the same supply, as in the other benches
IBIAS vdd ibias {ibias}
VINP inp 0 {vcm+side*amp}
VINN inn 0 {vcm-side*amp}
* acquisition at the operating point, one hold edge at 2 ns, then CLK stays low
VCLK clk 0 pulse({vdd} 0 2n 100p 100p 1 2)
CLP outp 0 0.5p
CLN outn 0 0.5p
XDUT vdd vss inp inn outp outn clk ibias sha

.control
set nfet = msky130_fd_pr__nfet_g5v0d10v5
set pfet = msky130_fd_pr__pfet_g5v0d10v5

foreach polarity pos neg
  strcmp first $polarity pos
  if $first <> 0
    alterparam side=-1
    reset
  end

  * acquisition
  op
  let acq_{$polarity}_vb1 = v(xdut.vb1)
  let acq_{$polarity}_vb2 = v(xdut.vb2)
  let acq_{$polarity}_xp_out = v(outp)
  let acq_{$polarity}_xn_out = v(outn)
  print acq_{$polarity}_vb1 acq_{$polarity}_vb2
  print acq_{$polarity}_xp_out acq_{$polarity}_xn_out
  foreach channel xp xn
    let acq_{$polarity}_{$channel}_m = v(xdut.{$channel}.m)
    let acq_{$polarity}_{$channel}_sd = v(xdut.{$channel}.sd)
    let acq_{$polarity}_{$channel}_n = v(xdut.{$channel}.n)
    foreach figure vds vdsat vgs vth id gm gds
      let acq_{$polarity}_{$channel}_bin_{$figure} = @m.xdut.{$channel}.xbin.{$nfet}[{$figure}]
      let acq_{$polarity}_{$channel}_sink_{$figure} = @m.xdut.{$channel}.xsink.{$nfet}[{$figure}]
      let acq_{$polarity}_{$channel}_s2_{$figure} = @m.xdut.{$channel}.xs2.{$nfet}[{$figure}]
      let acq_{$polarity}_{$channel}_s2p_{$figure} = @m.xdut.{$channel}.xs2p.{$pfet}[{$figure}]
      let acq_{$polarity}_{$channel}_bout_{$figure} = @m.xdut.{$channel}.xbout.{$nfet}[{$figure}]
      let acq_{$polarity}_{$channel}_osink_{$figure} = @m.xdut.{$channel}.xosink.{$nfet}[{$figure}]
      print acq_{$polarity}_{$channel}_bin_{$figure} acq_{$polarity}_{$channel}_sink_{$figure}
      print acq_{$polarity}_{$channel}_s2_{$figure} acq_{$polarity}_{$channel}_bout_{$figure}
      print acq_{$polarity}_{$channel}_osink_{$figure} acq_{$polarity}_{$channel}_s2p_{$figure}
    end
    print acq_{$polarity}_{$channel}_m acq_{$polarity}_{$channel}_sd
    print acq_{$polarity}_{$channel}_n
  end

  * hold, 10 ns after the CLK edge
  * device figures after a tran are those of its last time point
  tran 10p 12n
  let hold_{$polarity}_vb1 = v(xdut.vb1)[length(time)-1]
  let hold_{$polarity}_vdd = v(vdd)[length(time)-1]
  print hold_{$polarity}_vdd
  let hold_{$polarity}_xp_out = v(outp)[length(time)-1]
  let hold_{$polarity}_xn_out = v(outn)[length(time)-1]
  print hold_{$polarity}_vb1
  * the V_B1 buffer, whose conductance recovers V_B1 after the hold edge
  let hold_{$polarity}_b1_gm = @m.xdut.xbias.xb1.{$nfet}[gm]
  let hold_{$polarity}_b1_gmbs = @m.xdut.xbias.xb1.{$nfet}[gmbs]
  print hold_{$polarity}_b1_gm hold_{$polarity}_b1_gmbs
  print hold_{$polarity}_xp_out hold_{$polarity}_xn_out
  foreach channel xp xn
    let hold_{$polarity}_{$channel}_m = v(xdut.{$channel}.m)[length(time)-1]
    let hold_{$polarity}_{$channel}_n = v(xdut.{$channel}.n)[length(time)-1]
    print hold_{$polarity}_{$channel}_m hold_{$polarity}_{$channel}_n
    foreach figure vds vdsat vgs vth id gds gm gmbs cgs
      let hold_{$polarity}_{$channel}_bin_{$figure} = @m.xdut.{$channel}.xbin.{$nfet}[{$figure}]
      let hold_{$polarity}_{$channel}_s1_{$figure} = @m.xdut.{$channel}.xs1.{$pfet}[{$figure}]
      let hold_{$polarity}_{$channel}_s2_{$figure} = @m.xdut.{$channel}.xs2.{$nfet}[{$figure}]
      let hold_{$polarity}_{$channel}_bout_{$figure} = @m.xdut.{$channel}.xbout.{$nfet}[{$figure}]
      let hold_{$polarity}_{$channel}_osink_{$figure} = @m.xdut.{$channel}.xosink.{$nfet}[{$figure}]
      print hold_{$polarity}_{$channel}_bin_{$figure} hold_{$polarity}_{$channel}_s1_{$figure}
      print hold_{$polarity}_{$channel}_s2_{$figure} hold_{$polarity}_{$channel}_bout_{$figure}
      print hold_{$polarity}_{$channel}_osink_{$figure}
    end
  end
end
.endc
.end
