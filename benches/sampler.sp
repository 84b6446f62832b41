Sampler distortion with the DAC as load

.include spice/dac.sp
.include spice/buffer.sp

.param period = {1 / 12e6}
.param frame = {12 * period}
.param fin = {5 / (64 * frame)}
.param amplitude = 0.401

* supplies through the board
vsupply vdd_board 0 {vdd}
rsupply vdd_board vdd 10
csupply vdd 0 1n
vground vss 0 0
vreference vref_board 0 {vref}
rreference vref_board vref 10
creference vref 0 1n

* tone through the source resistance
vinp sigp 0 sin({vcm} {amplitude} {fin})
vinn sign 0 sin({vcm} {-amplitude} {fin})
rinp sigp inp 1k
rinn sign inn 1k

* controls through kit drivers
* trk is released 3 ns after trk_top, so the top plates open first.
vtrk_top trk_top_src 0 pulse(0 {vdd} 0 1n 1n {2 * period - 1.5n} {frame})
vtrk trk_src 0 pulse(0 {vdd} 0 1n 1n {2 * period + 1.5n} {frame})
vdac_en dac_en_src 0 pulse(0 {vdd} {2.5 * period - 0.5n} 1n 1n {9 * period - 1n} {frame})
xdrv_trk_top trk_top trk_top_src vdd vss sg13g2_buf_2
xdrv_trk trk trk_src vdd vss sg13g2_buf_2
xdrv_dac_en dac_en dac_en_src vdd vss sg13g2_buf_2

* residue buffer held, outputs at Vct through its own switches
vhold hold_src 0 {vdd}
vbuf_on buf_on_src 0 0
xdrv_hold hold hold_src vdd vss sg13g2_buf_2
xdrv_buf_on buf_on buf_on_src vdd vss sg13g2_buf_2

* sampler, array and buffer
x1 inp inn busp busn vgp vgn trk vdd vss sampler
x2 busp busn vgp vgn topp topn bufp bufn crp crn
+ vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss
+ dac_en trk_top vss vss vref vdd vss dac
xbuf crp crn bufp bufn vct buf_on hold vref vdd vss buffer

* wiring estimates from the sampler to the array
cwire_vgp vgp vss 30f
cwire_vgn vgn vss 30f

* With the residue buffer in hold, trap stopped with a time step too small at the dac_en
* edge of frame 36 at ss_cold and Gear did not, so this bench integrates with Gear.
.options method=gear reltol=1e-4
.control
save v(topp) v(topn)
tran 20n 64u

* write no record if the transient stopped early
let finish = time[length(time) - 1]
if finish < 63.9e-6
  echo "transient stopped at $&finish s, no samples written"
else

  * read each held sample at 280 ns into its frame, on the 20 ns grid
  let top_diff = v(topp) - v(topn)
  linearize top_diff
  let k = 0
  echo "writing samples.txt"
  while k < 64
    let sample = top_diff[k * 50 + 14]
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
