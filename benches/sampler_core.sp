Drawn sampler into the sampling capacitance

.param period = {1 / 12e6}
.param frame = {12 * period}
.param fin = {5 / (64 * frame)}
.param amplitude = 0.401

* supplies through the board
vsupply vdd_board 0 {vdd}
rsupply vdd_board vdd 10
csupply vdd 0 1n
vground vss 0 0

* tone through the source resistance
vinp sigp 0 sin({vcm} {amplitude} {fin})
vinn sign 0 sin({vcm} {-amplitude} {fin})
rinp sigp inp 1k
rinn sign inn 1k

* track through a kit driver, 2 periods in every frame
vtrk trk_src 0 pulse(0 {vdd} 0 1n 1n {2 * period + 1.5n} {frame})
xdrv_trk trk trk_src vdd vss sg13g2_buf_2

* sampler
x1 inp inn busp busn vgp vgn trk vdd vss sampler

* sampling units, each a 10 x 10 um MIM behind its own bus switch
* The top plates are tied to ground. In the array the top plates open first and fix the
* charge, so each sample is read from the bottom plates at that instant, 3 ns before
* the trk source falls, and the turn-off of the bus switches is left out.
xsp0 busp vgp botp0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp0 vss botp0 cap_cmim w=10.0u l=10.0u m=1
xsp1 busp vgp botp1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp1 vss botp1 cap_cmim w=10.0u l=10.0u m=1
xsp2 busp vgp botp2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp2 vss botp2 cap_cmim w=10.0u l=10.0u m=1
xsp3 busp vgp botp3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp3 vss botp3 cap_cmim w=10.0u l=10.0u m=1
xsp4 busp vgp botp4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp4 vss botp4 cap_cmim w=10.0u l=10.0u m=1
xsp5 busp vgp botp5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp5 vss botp5 cap_cmim w=10.0u l=10.0u m=1
xsp6 busp vgp botp6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp6 vss botp6 cap_cmim w=10.0u l=10.0u m=1
xsp7 busp vgp botp7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp7 vss botp7 cap_cmim w=10.0u l=10.0u m=1
xsp8 busp vgp botp8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp8 vss botp8 cap_cmim w=10.0u l=10.0u m=1
xsp9 busp vgp botp9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp9 vss botp9 cap_cmim w=10.0u l=10.0u m=1
xsp10 busp vgp botp10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp10 vss botp10 cap_cmim w=10.0u l=10.0u m=1
xsp11 busp vgp botp11 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp11 vss botp11 cap_cmim w=10.0u l=10.0u m=1
xsp12 busp vgp botp12 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp12 vss botp12 cap_cmim w=10.0u l=10.0u m=1
xsp13 busp vgp botp13 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp13 vss botp13 cap_cmim w=10.0u l=10.0u m=1
xsp14 busp vgp botp14 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp14 vss botp14 cap_cmim w=10.0u l=10.0u m=1
xsp15 busp vgp botp15 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcp15 vss botp15 cap_cmim w=10.0u l=10.0u m=1
xsn0 busn vgn botn0 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn0 vss botn0 cap_cmim w=10.0u l=10.0u m=1
xsn1 busn vgn botn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn1 vss botn1 cap_cmim w=10.0u l=10.0u m=1
xsn2 busn vgn botn2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn2 vss botn2 cap_cmim w=10.0u l=10.0u m=1
xsn3 busn vgn botn3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn3 vss botn3 cap_cmim w=10.0u l=10.0u m=1
xsn4 busn vgn botn4 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn4 vss botn4 cap_cmim w=10.0u l=10.0u m=1
xsn5 busn vgn botn5 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn5 vss botn5 cap_cmim w=10.0u l=10.0u m=1
xsn6 busn vgn botn6 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn6 vss botn6 cap_cmim w=10.0u l=10.0u m=1
xsn7 busn vgn botn7 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn7 vss botn7 cap_cmim w=10.0u l=10.0u m=1
xsn8 busn vgn botn8 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn8 vss botn8 cap_cmim w=10.0u l=10.0u m=1
xsn9 busn vgn botn9 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn9 vss botn9 cap_cmim w=10.0u l=10.0u m=1
xsn10 busn vgn botn10 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn10 vss botn10 cap_cmim w=10.0u l=10.0u m=1
xsn11 busn vgn botn11 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn11 vss botn11 cap_cmim w=10.0u l=10.0u m=1
xsn12 busn vgn botn12 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn12 vss botn12 cap_cmim w=10.0u l=10.0u m=1
xsn13 busn vgn botn13 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn13 vss botn13 cap_cmim w=10.0u l=10.0u m=1
xsn14 busn vgn botn14 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn14 vss botn14 cap_cmim w=10.0u l=10.0u m=1
xsn15 busn vgn botn15 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xcn15 vss botn15 cap_cmim w=10.0u l=10.0u m=1

* wiring estimates of the array, which is not drawn
cwire_vgp vgp vss 30f
cwire_vgn vgn vss 30f
cwire_busp busp vss 50f
cwire_busn busn vss 50f

* start the floating bus and plates at the common mode
.ic v(busp)={vcm} v(busn)={vcm}
.ic v(botp0)={vcm} v(botp1)={vcm} v(botp2)={vcm} v(botp3)={vcm} v(botp4)={vcm} v(botp5)={vcm}
.ic v(botp6)={vcm} v(botp7)={vcm} v(botp8)={vcm} v(botp9)={vcm} v(botp10)={vcm} v(botp11)={vcm}
.ic v(botp12)={vcm} v(botp13)={vcm} v(botp14)={vcm} v(botp15)={vcm}
.ic v(botn0)={vcm} v(botn1)={vcm} v(botn2)={vcm} v(botn3)={vcm} v(botn4)={vcm} v(botn5)={vcm}
.ic v(botn6)={vcm} v(botn7)={vcm} v(botn8)={vcm} v(botn9)={vcm} v(botn10)={vcm} v(botn11)={vcm}
.ic v(botn12)={vcm} v(botn13)={vcm} v(botn14)={vcm} v(botn15)={vcm}

.options reltol=1e-4
.control
save v(botp0) v(botn0)
tran 0.5n 64u 0 20n

* write no record if the transient stopped early
let finish = time[length(time) - 1]
if finish < 63.9e-6
  echo "transient stopped at $&finish s, no samples written"
else

  * read each sample at 165 ns into its frame, on the 0.5 ns grid
  let held = v(botp0) - v(botn0)
  linearize held
  let k = 0
  echo "writing samples.txt"
  while k < 64
    let sample = held[k * 2000 + 330]
    if k = 0
      echo "$&sample" > samples.txt
    else
      echo "$&sample" >> samples.txt
    end
    let k = k + 1
  end
end
.endc
.end
