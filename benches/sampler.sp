Sampler distortion with the DAC as load and the residue buffer on the top plates
* Written by scripts/sampler_deck.py. Edit the script, not this file.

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

* track and DAC enable through kit drivers
* trk is released 3 ns after trk_top, so the top plates open first.
vtrk_top trk_top_src 0 pulse(0 {vdd} 0 1n 1n {2 * period - 1.5n} {frame})
vtrk trk_src 0 pulse(0 {vdd} 0 1n 1n {2 * period + 1.5n} {frame})
vdac_en dac_en_src 0 pulse(0 {vdd} {2.5 * period - 0.5n} 1n 1n {9 * period - 1n} {frame})
xdrv_trk_top trk_top trk_top_src vdd vss sg13g2_buf_2
xdrv_trk trk trk_src vdd vss sg13g2_buf_2
xdrv_dac_en dac_en dac_en_src vdd vss sg13g2_buf_2

* residue buffer frame through kit drivers
* buf_on is high in track and hold from fall 2 to fall 11, as in a conversion. With cr_on low
* the held residue capacitor is reset under hold, so the buffer drives a zero residue.
* Hold starts high for the operating point, where an idle buffer would leave its outputs open.
vbuf_on buf_on_src 0 pulse(0 {vdd} 0 1n 1n {2.5 * period - 1.5n} {frame})
vhold hold_src 0 pwl(0.0000n {vdd} 1.0000n 0 207.8333n 0 208.8333n {vdd}
+ 957.8333n {vdd} 958.8333n 0 1207.8333n 0 1208.8333n {vdd}
+ 1957.8333n {vdd} 1958.8333n 0 2207.8333n 0 2208.8333n {vdd}
+ 2957.8333n {vdd} 2958.8333n 0 3207.8333n 0 3208.8333n {vdd}
+ 3957.8333n {vdd} 3958.8333n 0 4207.8333n 0 4208.8333n {vdd}
+ 4957.8333n {vdd} 4958.8333n 0 5207.8333n 0 5208.8333n {vdd}
+ 5957.8333n {vdd} 5958.8333n 0 6207.8333n 0 6208.8333n {vdd}
+ 6957.8333n {vdd} 6958.8333n 0 7207.8333n 0 7208.8333n {vdd}
+ 7957.8333n {vdd} 7958.8333n 0 8207.8333n 0 8208.8333n {vdd}
+ 8957.8333n {vdd} 8958.8333n 0 9207.8333n 0 9208.8333n {vdd}
+ 9957.8333n {vdd} 9958.8333n 0 10207.8333n 0 10208.8333n {vdd}
+ 10957.8333n {vdd} 10958.8333n 0 11207.8333n 0 11208.8333n {vdd}
+ 11957.8333n {vdd} 11958.8333n 0 12207.8333n 0 12208.8333n {vdd}
+ 12957.8333n {vdd} 12958.8333n 0 13207.8333n 0 13208.8333n {vdd}
+ 13957.8333n {vdd} 13958.8333n 0 14207.8333n 0 14208.8333n {vdd}
+ 14957.8333n {vdd} 14958.8333n 0 15207.8333n 0 15208.8333n {vdd}
+ 15957.8333n {vdd} 15958.8333n 0 16207.8333n 0 16208.8333n {vdd}
+ 16957.8333n {vdd} 16958.8333n 0 17207.8333n 0 17208.8333n {vdd}
+ 17957.8333n {vdd} 17958.8333n 0 18207.8333n 0 18208.8333n {vdd}
+ 18957.8333n {vdd} 18958.8333n 0 19207.8333n 0 19208.8333n {vdd}
+ 19957.8333n {vdd} 19958.8333n 0 20207.8333n 0 20208.8333n {vdd}
+ 20957.8333n {vdd} 20958.8333n 0 21207.8333n 0 21208.8333n {vdd}
+ 21957.8333n {vdd} 21958.8333n 0 22207.8333n 0 22208.8333n {vdd}
+ 22957.8333n {vdd} 22958.8333n 0 23207.8333n 0 23208.8333n {vdd}
+ 23957.8333n {vdd} 23958.8333n 0 24207.8333n 0 24208.8333n {vdd}
+ 24957.8333n {vdd} 24958.8333n 0 25207.8333n 0 25208.8333n {vdd}
+ 25957.8333n {vdd} 25958.8333n 0 26207.8333n 0 26208.8333n {vdd}
+ 26957.8333n {vdd} 26958.8333n 0 27207.8333n 0 27208.8333n {vdd}
+ 27957.8333n {vdd} 27958.8333n 0 28207.8333n 0 28208.8333n {vdd}
+ 28957.8333n {vdd} 28958.8333n 0 29207.8333n 0 29208.8333n {vdd}
+ 29957.8333n {vdd} 29958.8333n 0 30207.8333n 0 30208.8333n {vdd}
+ 30957.8333n {vdd} 30958.8333n 0 31207.8333n 0 31208.8333n {vdd}
+ 31957.8333n {vdd} 31958.8333n 0 32207.8333n 0 32208.8333n {vdd}
+ 32957.8333n {vdd} 32958.8333n 0 33207.8333n 0 33208.8333n {vdd}
+ 33957.8333n {vdd} 33958.8333n 0 34207.8333n 0 34208.8333n {vdd}
+ 34957.8333n {vdd} 34958.8333n 0 35207.8333n 0 35208.8333n {vdd}
+ 35957.8333n {vdd} 35958.8333n 0 36207.8333n 0 36208.8333n {vdd}
+ 36957.8333n {vdd} 36958.8333n 0 37207.8333n 0 37208.8333n {vdd}
+ 37957.8333n {vdd} 37958.8333n 0 38207.8333n 0 38208.8333n {vdd}
+ 38957.8333n {vdd} 38958.8333n 0 39207.8333n 0 39208.8333n {vdd}
+ 39957.8333n {vdd} 39958.8333n 0 40207.8333n 0 40208.8333n {vdd}
+ 40957.8333n {vdd} 40958.8333n 0 41207.8333n 0 41208.8333n {vdd}
+ 41957.8333n {vdd} 41958.8333n 0 42207.8333n 0 42208.8333n {vdd}
+ 42957.8333n {vdd} 42958.8333n 0 43207.8333n 0 43208.8333n {vdd}
+ 43957.8333n {vdd} 43958.8333n 0 44207.8333n 0 44208.8333n {vdd}
+ 44957.8333n {vdd} 44958.8333n 0 45207.8333n 0 45208.8333n {vdd}
+ 45957.8333n {vdd} 45958.8333n 0 46207.8333n 0 46208.8333n {vdd}
+ 46957.8333n {vdd} 46958.8333n 0 47207.8333n 0 47208.8333n {vdd}
+ 47957.8333n {vdd} 47958.8333n 0 48207.8333n 0 48208.8333n {vdd}
+ 48957.8333n {vdd} 48958.8333n 0 49207.8333n 0 49208.8333n {vdd}
+ 49957.8333n {vdd} 49958.8333n 0 50207.8333n 0 50208.8333n {vdd}
+ 50957.8333n {vdd} 50958.8333n 0 51207.8333n 0 51208.8333n {vdd}
+ 51957.8333n {vdd} 51958.8333n 0 52207.8333n 0 52208.8333n {vdd}
+ 52957.8333n {vdd} 52958.8333n 0 53207.8333n 0 53208.8333n {vdd}
+ 53957.8333n {vdd} 53958.8333n 0 54207.8333n 0 54208.8333n {vdd}
+ 54957.8333n {vdd} 54958.8333n 0 55207.8333n 0 55208.8333n {vdd}
+ 55957.8333n {vdd} 55958.8333n 0 56207.8333n 0 56208.8333n {vdd}
+ 56957.8333n {vdd} 56958.8333n 0 57207.8333n 0 57208.8333n {vdd}
+ 57957.8333n {vdd} 57958.8333n 0 58207.8333n 0 58208.8333n {vdd}
+ 58957.8333n {vdd} 58958.8333n 0 59207.8333n 0 59208.8333n {vdd}
+ 59957.8333n {vdd} 59958.8333n 0 60207.8333n 0 60208.8333n {vdd}
+ 60957.8333n {vdd} 60958.8333n 0 61207.8333n 0 61208.8333n {vdd}
+ 61957.8333n {vdd} 61958.8333n 0 62207.8333n 0 62208.8333n {vdd}
+ 62957.8333n {vdd} 62958.8333n 0 63207.8333n 0 63208.8333n {vdd}
+ 63957.8333n {vdd} 63958.8333n 0)
xdrv_buf_on buf_on buf_on_src vdd vss sg13g2_buf_2
xdrv_hold hold hold_src vdd vss sg13g2_buf_2

* code inputs, behind the DAC's own code drivers
* Mid-scale is loaded at fall 2 and each frame's final code, the ideal code of its sample,
* at fall 10. The code returns to mid-scale 20 ns after dac_en falls, while the plates
* float, so each track phase starts from the last frame's code as after a conversion.
vmsb14 msb14 0 pwl(0.0000n 0 3874.5000n 0 3875.5000n {vdd} 3977.8333n {vdd}
+ 3978.8333n 0 16874.5000n 0 16875.5000n {vdd} 16977.8333n {vdd}
+ 16978.8333n 0 54874.5000n 0 54875.5000n {vdd} 54977.8333n {vdd}
+ 54978.8333n 0)
vmsb13 msb13 0 pwl(0.0000n 0 2874.5000n 0 2875.5000n {vdd} 2977.8333n {vdd}
+ 2978.8333n 0 3874.5000n 0 3875.5000n {vdd} 3977.8333n {vdd}
+ 3978.8333n 0 4874.5000n 0 4875.5000n {vdd} 4977.8333n {vdd}
+ 4978.8333n 0 15874.5000n 0 15875.5000n {vdd} 15977.8333n {vdd}
+ 15978.8333n 0 16874.5000n 0 16875.5000n {vdd} 16977.8333n {vdd}
+ 16978.8333n 0 28874.5000n 0 28875.5000n {vdd} 28977.8333n {vdd}
+ 28978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 41874.5000n 0 41875.5000n {vdd} 41977.8333n {vdd}
+ 41978.8333n 0 42874.5000n 0 42875.5000n {vdd} 42977.8333n {vdd}
+ 42978.8333n 0 54874.5000n 0 54875.5000n {vdd} 54977.8333n {vdd}
+ 54978.8333n 0 55874.5000n 0 55875.5000n {vdd} 55977.8333n {vdd}
+ 55978.8333n 0)
vmsb12 msb12 0 pwl(0.0000n 0 2874.5000n 0 2875.5000n {vdd} 2977.8333n {vdd}
+ 2978.8333n 0 3874.5000n 0 3875.5000n {vdd} 3977.8333n {vdd}
+ 3978.8333n 0 4874.5000n 0 4875.5000n {vdd} 4977.8333n {vdd}
+ 4978.8333n 0 15874.5000n 0 15875.5000n {vdd} 15977.8333n {vdd}
+ 15978.8333n 0 16874.5000n 0 16875.5000n {vdd} 16977.8333n {vdd}
+ 16978.8333n 0 17874.5000n 0 17875.5000n {vdd} 17977.8333n {vdd}
+ 17978.8333n 0 28874.5000n 0 28875.5000n {vdd} 28977.8333n {vdd}
+ 28978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 30874.5000n 0 30875.5000n {vdd} 30977.8333n {vdd}
+ 30978.8333n 0 40874.5000n 0 40875.5000n {vdd} 40977.8333n {vdd}
+ 40978.8333n 0 41874.5000n 0 41875.5000n {vdd} 41977.8333n {vdd}
+ 41978.8333n 0 42874.5000n 0 42875.5000n {vdd} 42977.8333n {vdd}
+ 42978.8333n 0 43874.5000n 0 43875.5000n {vdd} 43977.8333n {vdd}
+ 43978.8333n 0 53874.5000n 0 53875.5000n {vdd} 53977.8333n {vdd}
+ 53978.8333n 0 54874.5000n 0 54875.5000n {vdd} 54977.8333n {vdd}
+ 54978.8333n 0 55874.5000n 0 55875.5000n {vdd} 55977.8333n {vdd}
+ 55978.8333n 0)
vmsb11 msb11 0 pwl(0.0000n 0 2874.5000n 0 2875.5000n {vdd} 2977.8333n {vdd}
+ 2978.8333n 0 3874.5000n 0 3875.5000n {vdd} 3977.8333n {vdd}
+ 3978.8333n 0 4874.5000n 0 4875.5000n {vdd} 4977.8333n {vdd}
+ 4978.8333n 0 5874.5000n 0 5875.5000n {vdd} 5977.8333n {vdd}
+ 5978.8333n 0 14874.5000n 0 14875.5000n {vdd} 14977.8333n {vdd}
+ 14978.8333n 0 15874.5000n 0 15875.5000n {vdd} 15977.8333n {vdd}
+ 15978.8333n 0 16874.5000n 0 16875.5000n {vdd} 16977.8333n {vdd}
+ 16978.8333n 0 17874.5000n 0 17875.5000n {vdd} 17977.8333n {vdd}
+ 17978.8333n 0 27874.5000n 0 27875.5000n {vdd} 27977.8333n {vdd}
+ 27978.8333n 0 28874.5000n 0 28875.5000n {vdd} 28977.8333n {vdd}
+ 28978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 30874.5000n 0 30875.5000n {vdd} 30977.8333n {vdd}
+ 30978.8333n 0 40874.5000n 0 40875.5000n {vdd} 40977.8333n {vdd}
+ 40978.8333n 0 41874.5000n 0 41875.5000n {vdd} 41977.8333n {vdd}
+ 41978.8333n 0 42874.5000n 0 42875.5000n {vdd} 42977.8333n {vdd}
+ 42978.8333n 0 43874.5000n 0 43875.5000n {vdd} 43977.8333n {vdd}
+ 43978.8333n 0 53874.5000n 0 53875.5000n {vdd} 53977.8333n {vdd}
+ 53978.8333n 0 54874.5000n 0 54875.5000n {vdd} 54977.8333n {vdd}
+ 54978.8333n 0 55874.5000n 0 55875.5000n {vdd} 55977.8333n {vdd}
+ 55978.8333n 0 56874.5000n 0 56875.5000n {vdd} 56977.8333n {vdd}
+ 56978.8333n 0)
vmsb10 msb10 0 pwl(0.0000n 0 1874.5000n 0 1875.5000n {vdd} 1977.8333n {vdd}
+ 1978.8333n 0 2874.5000n 0 2875.5000n {vdd} 2977.8333n {vdd}
+ 2978.8333n 0 3874.5000n 0 3875.5000n {vdd} 3977.8333n {vdd}
+ 3978.8333n 0 4874.5000n 0 4875.5000n {vdd} 4977.8333n {vdd}
+ 4978.8333n 0 5874.5000n 0 5875.5000n {vdd} 5977.8333n {vdd}
+ 5978.8333n 0 14874.5000n 0 14875.5000n {vdd} 14977.8333n {vdd}
+ 14978.8333n 0 15874.5000n 0 15875.5000n {vdd} 15977.8333n {vdd}
+ 15978.8333n 0 16874.5000n 0 16875.5000n {vdd} 16977.8333n {vdd}
+ 16978.8333n 0 17874.5000n 0 17875.5000n {vdd} 17977.8333n {vdd}
+ 17978.8333n 0 18874.5000n 0 18875.5000n {vdd} 18977.8333n {vdd}
+ 18978.8333n 0 27874.5000n 0 27875.5000n {vdd} 27977.8333n {vdd}
+ 27978.8333n 0 28874.5000n 0 28875.5000n {vdd} 28977.8333n {vdd}
+ 28978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 30874.5000n 0 30875.5000n {vdd} 30977.8333n {vdd}
+ 30978.8333n 0 40874.5000n 0 40875.5000n {vdd} 40977.8333n {vdd}
+ 40978.8333n 0 41874.5000n 0 41875.5000n {vdd} 41977.8333n {vdd}
+ 41978.8333n 0 42874.5000n 0 42875.5000n {vdd} 42977.8333n {vdd}
+ 42978.8333n 0 43874.5000n 0 43875.5000n {vdd} 43977.8333n {vdd}
+ 43978.8333n 0 52874.5000n 0 52875.5000n {vdd} 52977.8333n {vdd}
+ 52978.8333n 0 53874.5000n 0 53875.5000n {vdd} 53977.8333n {vdd}
+ 53978.8333n 0 54874.5000n 0 54875.5000n {vdd} 54977.8333n {vdd}
+ 54978.8333n 0 55874.5000n 0 55875.5000n {vdd} 55977.8333n {vdd}
+ 55978.8333n 0 56874.5000n 0 56875.5000n {vdd} 56977.8333n {vdd}
+ 56978.8333n 0)
vmsb9 msb9 0 pwl(0.0000n 0 1874.5000n 0 1875.5000n {vdd} 1977.8333n {vdd}
+ 1978.8333n 0 2874.5000n 0 2875.5000n {vdd} 2977.8333n {vdd}
+ 2978.8333n 0 3874.5000n 0 3875.5000n {vdd} 3977.8333n {vdd}
+ 3978.8333n 0 4874.5000n 0 4875.5000n {vdd} 4977.8333n {vdd}
+ 4978.8333n 0 5874.5000n 0 5875.5000n {vdd} 5977.8333n {vdd}
+ 5978.8333n 0 14874.5000n 0 14875.5000n {vdd} 14977.8333n {vdd}
+ 14978.8333n 0 15874.5000n 0 15875.5000n {vdd} 15977.8333n {vdd}
+ 15978.8333n 0 16874.5000n 0 16875.5000n {vdd} 16977.8333n {vdd}
+ 16978.8333n 0 17874.5000n 0 17875.5000n {vdd} 17977.8333n {vdd}
+ 17978.8333n 0 18874.5000n 0 18875.5000n {vdd} 18977.8333n {vdd}
+ 18978.8333n 0 27874.5000n 0 27875.5000n {vdd} 27977.8333n {vdd}
+ 27978.8333n 0 28874.5000n 0 28875.5000n {vdd} 28977.8333n {vdd}
+ 28978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 30874.5000n 0 30875.5000n {vdd} 30977.8333n {vdd}
+ 30978.8333n 0 31874.5000n 0 31875.5000n {vdd} 31977.8333n {vdd}
+ 31978.8333n 0 39874.5000n 0 39875.5000n {vdd} 39977.8333n {vdd}
+ 39978.8333n 0 40874.5000n 0 40875.5000n {vdd} 40977.8333n {vdd}
+ 40978.8333n 0 41874.5000n 0 41875.5000n {vdd} 41977.8333n {vdd}
+ 41978.8333n 0 42874.5000n 0 42875.5000n {vdd} 42977.8333n {vdd}
+ 42978.8333n 0 43874.5000n 0 43875.5000n {vdd} 43977.8333n {vdd}
+ 43978.8333n 0 44874.5000n 0 44875.5000n {vdd} 44977.8333n {vdd}
+ 44978.8333n 0 52874.5000n 0 52875.5000n {vdd} 52977.8333n {vdd}
+ 52978.8333n 0 53874.5000n 0 53875.5000n {vdd} 53977.8333n {vdd}
+ 53978.8333n 0 54874.5000n 0 54875.5000n {vdd} 54977.8333n {vdd}
+ 54978.8333n 0 55874.5000n 0 55875.5000n {vdd} 55977.8333n {vdd}
+ 55978.8333n 0 56874.5000n 0 56875.5000n {vdd} 56977.8333n {vdd}
+ 56978.8333n 0)
vmsb8 msb8 0 pwl(0.0000n 0 1874.5000n 0 1875.5000n {vdd} 1977.8333n {vdd}
+ 1978.8333n 0 2874.5000n 0 2875.5000n {vdd} 2977.8333n {vdd}
+ 2978.8333n 0 3874.5000n 0 3875.5000n {vdd} 3977.8333n {vdd}
+ 3978.8333n 0 4874.5000n 0 4875.5000n {vdd} 4977.8333n {vdd}
+ 4978.8333n 0 5874.5000n 0 5875.5000n {vdd} 5977.8333n {vdd}
+ 5978.8333n 0 13874.5000n 0 13875.5000n {vdd} 13977.8333n {vdd}
+ 13978.8333n 0 14874.5000n 0 14875.5000n {vdd} 14977.8333n {vdd}
+ 14978.8333n 0 15874.5000n 0 15875.5000n {vdd} 15977.8333n {vdd}
+ 15978.8333n 0 16874.5000n 0 16875.5000n {vdd} 16977.8333n {vdd}
+ 16978.8333n 0 17874.5000n 0 17875.5000n {vdd} 17977.8333n {vdd}
+ 17978.8333n 0 18874.5000n 0 18875.5000n {vdd} 18977.8333n {vdd}
+ 18978.8333n 0 26874.5000n 0 26875.5000n {vdd} 26977.8333n {vdd}
+ 26978.8333n 0 27874.5000n 0 27875.5000n {vdd} 27977.8333n {vdd}
+ 27978.8333n 0 28874.5000n 0 28875.5000n {vdd} 28977.8333n {vdd}
+ 28978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 30874.5000n 0 30875.5000n {vdd} 30977.8333n {vdd}
+ 30978.8333n 0 31874.5000n 0 31875.5000n {vdd} 31977.8333n {vdd}
+ 31978.8333n 0 39874.5000n 0 39875.5000n {vdd} 39977.8333n {vdd}
+ 39978.8333n 0 40874.5000n 0 40875.5000n {vdd} 40977.8333n {vdd}
+ 40978.8333n 0 41874.5000n 0 41875.5000n {vdd} 41977.8333n {vdd}
+ 41978.8333n 0 42874.5000n 0 42875.5000n {vdd} 42977.8333n {vdd}
+ 42978.8333n 0 43874.5000n 0 43875.5000n {vdd} 43977.8333n {vdd}
+ 43978.8333n 0 44874.5000n 0 44875.5000n {vdd} 44977.8333n {vdd}
+ 44978.8333n 0 52874.5000n 0 52875.5000n {vdd} 52977.8333n {vdd}
+ 52978.8333n 0 53874.5000n 0 53875.5000n {vdd} 53977.8333n {vdd}
+ 53978.8333n 0 54874.5000n 0 54875.5000n {vdd} 54977.8333n {vdd}
+ 54978.8333n 0 55874.5000n 0 55875.5000n {vdd} 55977.8333n {vdd}
+ 55978.8333n 0 56874.5000n 0 56875.5000n {vdd} 56977.8333n {vdd}
+ 56978.8333n 0 57874.5000n 0 57875.5000n {vdd} 57977.8333n {vdd}
+ 57978.8333n 0)
vmsb7 msb7 0 pwl(0.0000n {vdd} 7874.5000n {vdd} 7875.5000n 0 7977.8333n 0
+ 7978.8333n {vdd} 8874.5000n {vdd} 8875.5000n 0 8977.8333n 0
+ 8978.8333n {vdd} 9874.5000n {vdd} 9875.5000n 0 9977.8333n 0
+ 9978.8333n {vdd} 10874.5000n {vdd} 10875.5000n 0 10977.8333n 0
+ 10978.8333n {vdd} 11874.5000n {vdd} 11875.5000n 0 11977.8333n 0
+ 11978.8333n {vdd} 12874.5000n {vdd} 12875.5000n 0 12977.8333n 0
+ 12978.8333n {vdd} 20874.5000n {vdd} 20875.5000n 0 20977.8333n 0
+ 20978.8333n {vdd} 21874.5000n {vdd} 21875.5000n 0 21977.8333n 0
+ 21978.8333n {vdd} 22874.5000n {vdd} 22875.5000n 0 22977.8333n 0
+ 22978.8333n {vdd} 23874.5000n {vdd} 23875.5000n 0 23977.8333n 0
+ 23978.8333n {vdd} 24874.5000n {vdd} 24875.5000n 0 24977.8333n 0
+ 24978.8333n {vdd} 25874.5000n {vdd} 25875.5000n 0 25977.8333n 0
+ 25978.8333n {vdd} 32874.5000n {vdd} 32875.5000n 0 32977.8333n 0
+ 32978.8333n {vdd} 33874.5000n {vdd} 33875.5000n 0 33977.8333n 0
+ 33978.8333n {vdd} 34874.5000n {vdd} 34875.5000n 0 34977.8333n 0
+ 34978.8333n {vdd} 35874.5000n {vdd} 35875.5000n 0 35977.8333n 0
+ 35978.8333n {vdd} 36874.5000n {vdd} 36875.5000n 0 36977.8333n 0
+ 36978.8333n {vdd} 37874.5000n {vdd} 37875.5000n 0 37977.8333n 0
+ 37978.8333n {vdd} 38874.5000n {vdd} 38875.5000n 0 38977.8333n 0
+ 38978.8333n {vdd} 45874.5000n {vdd} 45875.5000n 0 45977.8333n 0
+ 45978.8333n {vdd} 46874.5000n {vdd} 46875.5000n 0 46977.8333n 0
+ 46978.8333n {vdd} 47874.5000n {vdd} 47875.5000n 0 47977.8333n 0
+ 47978.8333n {vdd} 48874.5000n {vdd} 48875.5000n 0 48977.8333n 0
+ 48978.8333n {vdd} 49874.5000n {vdd} 49875.5000n 0 49977.8333n 0
+ 49978.8333n {vdd} 50874.5000n {vdd} 50875.5000n 0 50977.8333n 0
+ 50978.8333n {vdd} 51874.5000n {vdd} 51875.5000n 0 51977.8333n 0
+ 51978.8333n {vdd} 58874.5000n {vdd} 58875.5000n 0 58977.8333n 0
+ 58978.8333n {vdd} 59874.5000n {vdd} 59875.5000n 0 59977.8333n 0
+ 59978.8333n {vdd} 60874.5000n {vdd} 60875.5000n 0 60977.8333n 0
+ 60978.8333n {vdd} 61874.5000n {vdd} 61875.5000n 0 61977.8333n 0
+ 61978.8333n {vdd} 62874.5000n {vdd} 62875.5000n 0 62977.8333n 0
+ 62978.8333n {vdd} 63874.5000n {vdd} 63875.5000n 0 63977.8333n 0
+ 63978.8333n {vdd})
vmsb6 msb6 0 pwl(0.0000n {vdd} 7874.5000n {vdd} 7875.5000n 0 7977.8333n 0
+ 7978.8333n {vdd} 8874.5000n {vdd} 8875.5000n 0 8977.8333n 0
+ 8978.8333n {vdd} 9874.5000n {vdd} 9875.5000n 0 9977.8333n 0
+ 9978.8333n {vdd} 10874.5000n {vdd} 10875.5000n 0 10977.8333n 0
+ 10978.8333n {vdd} 11874.5000n {vdd} 11875.5000n 0 11977.8333n 0
+ 11978.8333n {vdd} 12874.5000n {vdd} 12875.5000n 0 12977.8333n 0
+ 12978.8333n {vdd} 20874.5000n {vdd} 20875.5000n 0 20977.8333n 0
+ 20978.8333n {vdd} 21874.5000n {vdd} 21875.5000n 0 21977.8333n 0
+ 21978.8333n {vdd} 22874.5000n {vdd} 22875.5000n 0 22977.8333n 0
+ 22978.8333n {vdd} 23874.5000n {vdd} 23875.5000n 0 23977.8333n 0
+ 23978.8333n {vdd} 24874.5000n {vdd} 24875.5000n 0 24977.8333n 0
+ 24978.8333n {vdd} 25874.5000n {vdd} 25875.5000n 0 25977.8333n 0
+ 25978.8333n {vdd} 33874.5000n {vdd} 33875.5000n 0 33977.8333n 0
+ 33978.8333n {vdd} 34874.5000n {vdd} 34875.5000n 0 34977.8333n 0
+ 34978.8333n {vdd} 35874.5000n {vdd} 35875.5000n 0 35977.8333n 0
+ 35978.8333n {vdd} 36874.5000n {vdd} 36875.5000n 0 36977.8333n 0
+ 36978.8333n {vdd} 37874.5000n {vdd} 37875.5000n 0 37977.8333n 0
+ 37978.8333n {vdd} 45874.5000n {vdd} 45875.5000n 0 45977.8333n 0
+ 45978.8333n {vdd} 46874.5000n {vdd} 46875.5000n 0 46977.8333n 0
+ 46978.8333n {vdd} 47874.5000n {vdd} 47875.5000n 0 47977.8333n 0
+ 47978.8333n {vdd} 48874.5000n {vdd} 48875.5000n 0 48977.8333n 0
+ 48978.8333n {vdd} 49874.5000n {vdd} 49875.5000n 0 49977.8333n 0
+ 49978.8333n {vdd} 50874.5000n {vdd} 50875.5000n 0 50977.8333n 0
+ 50978.8333n {vdd} 58874.5000n {vdd} 58875.5000n 0 58977.8333n 0
+ 58978.8333n {vdd} 59874.5000n {vdd} 59875.5000n 0 59977.8333n 0
+ 59978.8333n {vdd} 60874.5000n {vdd} 60875.5000n 0 60977.8333n 0
+ 60978.8333n {vdd} 61874.5000n {vdd} 61875.5000n 0 61977.8333n 0
+ 61978.8333n {vdd} 62874.5000n {vdd} 62875.5000n 0 62977.8333n 0
+ 62978.8333n {vdd} 63874.5000n {vdd} 63875.5000n 0 63977.8333n 0
+ 63978.8333n {vdd})
vmsb5 msb5 0 pwl(0.0000n {vdd} 7874.5000n {vdd} 7875.5000n 0 7977.8333n 0
+ 7978.8333n {vdd} 8874.5000n {vdd} 8875.5000n 0 8977.8333n 0
+ 8978.8333n {vdd} 9874.5000n {vdd} 9875.5000n 0 9977.8333n 0
+ 9978.8333n {vdd} 10874.5000n {vdd} 10875.5000n 0 10977.8333n 0
+ 10978.8333n {vdd} 11874.5000n {vdd} 11875.5000n 0 11977.8333n 0
+ 11978.8333n {vdd} 12874.5000n {vdd} 12875.5000n 0 12977.8333n 0
+ 12978.8333n {vdd} 20874.5000n {vdd} 20875.5000n 0 20977.8333n 0
+ 20978.8333n {vdd} 21874.5000n {vdd} 21875.5000n 0 21977.8333n 0
+ 21978.8333n {vdd} 22874.5000n {vdd} 22875.5000n 0 22977.8333n 0
+ 22978.8333n {vdd} 23874.5000n {vdd} 23875.5000n 0 23977.8333n 0
+ 23978.8333n {vdd} 24874.5000n {vdd} 24875.5000n 0 24977.8333n 0
+ 24978.8333n {vdd} 33874.5000n {vdd} 33875.5000n 0 33977.8333n 0
+ 33978.8333n {vdd} 34874.5000n {vdd} 34875.5000n 0 34977.8333n 0
+ 34978.8333n {vdd} 35874.5000n {vdd} 35875.5000n 0 35977.8333n 0
+ 35978.8333n {vdd} 36874.5000n {vdd} 36875.5000n 0 36977.8333n 0
+ 36978.8333n {vdd} 37874.5000n {vdd} 37875.5000n 0 37977.8333n 0
+ 37978.8333n {vdd} 46874.5000n {vdd} 46875.5000n 0 46977.8333n 0
+ 46978.8333n {vdd} 47874.5000n {vdd} 47875.5000n 0 47977.8333n 0
+ 47978.8333n {vdd} 48874.5000n {vdd} 48875.5000n 0 48977.8333n 0
+ 48978.8333n {vdd} 49874.5000n {vdd} 49875.5000n 0 49977.8333n 0
+ 49978.8333n {vdd} 50874.5000n {vdd} 50875.5000n 0 50977.8333n 0
+ 50978.8333n {vdd} 59874.5000n {vdd} 59875.5000n 0 59977.8333n 0
+ 59978.8333n {vdd} 60874.5000n {vdd} 60875.5000n 0 60977.8333n 0
+ 60978.8333n {vdd} 61874.5000n {vdd} 61875.5000n 0 61977.8333n 0
+ 61978.8333n {vdd} 62874.5000n {vdd} 62875.5000n 0 62977.8333n 0
+ 62978.8333n {vdd} 63874.5000n {vdd} 63875.5000n 0 63977.8333n 0
+ 63978.8333n {vdd})
vmsb4 msb4 0 pwl(0.0000n {vdd} 8874.5000n {vdd} 8875.5000n 0 8977.8333n 0
+ 8978.8333n {vdd} 9874.5000n {vdd} 9875.5000n 0 9977.8333n 0
+ 9978.8333n {vdd} 10874.5000n {vdd} 10875.5000n 0 10977.8333n 0
+ 10978.8333n {vdd} 11874.5000n {vdd} 11875.5000n 0 11977.8333n 0
+ 11978.8333n {vdd} 20874.5000n {vdd} 20875.5000n 0 20977.8333n 0
+ 20978.8333n {vdd} 21874.5000n {vdd} 21875.5000n 0 21977.8333n 0
+ 21978.8333n {vdd} 22874.5000n {vdd} 22875.5000n 0 22977.8333n 0
+ 22978.8333n {vdd} 23874.5000n {vdd} 23875.5000n 0 23977.8333n 0
+ 23978.8333n {vdd} 24874.5000n {vdd} 24875.5000n 0 24977.8333n 0
+ 24978.8333n {vdd} 33874.5000n {vdd} 33875.5000n 0 33977.8333n 0
+ 33978.8333n {vdd} 34874.5000n {vdd} 34875.5000n 0 34977.8333n 0
+ 34978.8333n {vdd} 35874.5000n {vdd} 35875.5000n 0 35977.8333n 0
+ 35978.8333n {vdd} 36874.5000n {vdd} 36875.5000n 0 36977.8333n 0
+ 36978.8333n {vdd} 37874.5000n {vdd} 37875.5000n 0 37977.8333n 0
+ 37978.8333n {vdd} 46874.5000n {vdd} 46875.5000n 0 46977.8333n 0
+ 46978.8333n {vdd} 47874.5000n {vdd} 47875.5000n 0 47977.8333n 0
+ 47978.8333n {vdd} 48874.5000n {vdd} 48875.5000n 0 48977.8333n 0
+ 48978.8333n {vdd} 49874.5000n {vdd} 49875.5000n 0 49977.8333n 0
+ 49978.8333n {vdd} 50874.5000n {vdd} 50875.5000n 0 50977.8333n 0
+ 50978.8333n {vdd} 59874.5000n {vdd} 59875.5000n 0 59977.8333n 0
+ 59978.8333n {vdd} 60874.5000n {vdd} 60875.5000n 0 60977.8333n 0
+ 60978.8333n {vdd} 61874.5000n {vdd} 61875.5000n 0 61977.8333n 0
+ 61978.8333n {vdd} 62874.5000n {vdd} 62875.5000n 0 62977.8333n 0
+ 62978.8333n {vdd})
vmsb3 msb3 0 pwl(0.0000n {vdd} 8874.5000n {vdd} 8875.5000n 0 8977.8333n 0
+ 8978.8333n {vdd} 9874.5000n {vdd} 9875.5000n 0 9977.8333n 0
+ 9978.8333n {vdd} 10874.5000n {vdd} 10875.5000n 0 10977.8333n 0
+ 10978.8333n {vdd} 11874.5000n {vdd} 11875.5000n 0 11977.8333n 0
+ 11978.8333n {vdd} 21874.5000n {vdd} 21875.5000n 0 21977.8333n 0
+ 21978.8333n {vdd} 22874.5000n {vdd} 22875.5000n 0 22977.8333n 0
+ 22978.8333n {vdd} 23874.5000n {vdd} 23875.5000n 0 23977.8333n 0
+ 23978.8333n {vdd} 24874.5000n {vdd} 24875.5000n 0 24977.8333n 0
+ 24978.8333n {vdd} 34874.5000n {vdd} 34875.5000n 0 34977.8333n 0
+ 34978.8333n {vdd} 35874.5000n {vdd} 35875.5000n 0 35977.8333n 0
+ 35978.8333n {vdd} 36874.5000n {vdd} 36875.5000n 0 36977.8333n 0
+ 36978.8333n {vdd} 37874.5000n {vdd} 37875.5000n 0 37977.8333n 0
+ 37978.8333n {vdd} 46874.5000n {vdd} 46875.5000n 0 46977.8333n 0
+ 46978.8333n {vdd} 47874.5000n {vdd} 47875.5000n 0 47977.8333n 0
+ 47978.8333n {vdd} 48874.5000n {vdd} 48875.5000n 0 48977.8333n 0
+ 48978.8333n {vdd} 49874.5000n {vdd} 49875.5000n 0 49977.8333n 0
+ 49978.8333n {vdd} 59874.5000n {vdd} 59875.5000n 0 59977.8333n 0
+ 59978.8333n {vdd} 60874.5000n {vdd} 60875.5000n 0 60977.8333n 0
+ 60978.8333n {vdd} 61874.5000n {vdd} 61875.5000n 0 61977.8333n 0
+ 61978.8333n {vdd} 62874.5000n {vdd} 62875.5000n 0 62977.8333n 0
+ 62978.8333n {vdd})
vmsb2 msb2 0 pwl(0.0000n {vdd} 8874.5000n {vdd} 8875.5000n 0 8977.8333n 0
+ 8978.8333n {vdd} 9874.5000n {vdd} 9875.5000n 0 9977.8333n 0
+ 9978.8333n {vdd} 10874.5000n {vdd} 10875.5000n 0 10977.8333n 0
+ 10978.8333n {vdd} 11874.5000n {vdd} 11875.5000n 0 11977.8333n 0
+ 11978.8333n {vdd} 21874.5000n {vdd} 21875.5000n 0 21977.8333n 0
+ 21978.8333n {vdd} 22874.5000n {vdd} 22875.5000n 0 22977.8333n 0
+ 22978.8333n {vdd} 23874.5000n {vdd} 23875.5000n 0 23977.8333n 0
+ 23978.8333n {vdd} 34874.5000n {vdd} 34875.5000n 0 34977.8333n 0
+ 34978.8333n {vdd} 35874.5000n {vdd} 35875.5000n 0 35977.8333n 0
+ 35978.8333n {vdd} 36874.5000n {vdd} 36875.5000n 0 36977.8333n 0
+ 36978.8333n {vdd} 47874.5000n {vdd} 47875.5000n 0 47977.8333n 0
+ 47978.8333n {vdd} 48874.5000n {vdd} 48875.5000n 0 48977.8333n 0
+ 48978.8333n {vdd} 49874.5000n {vdd} 49875.5000n 0 49977.8333n 0
+ 49978.8333n {vdd} 60874.5000n {vdd} 60875.5000n 0 60977.8333n 0
+ 60978.8333n {vdd} 61874.5000n {vdd} 61875.5000n 0 61977.8333n 0
+ 61978.8333n {vdd} 62874.5000n {vdd} 62875.5000n 0 62977.8333n 0
+ 62978.8333n {vdd})
vmsb1 msb1 0 pwl(0.0000n {vdd} 9874.5000n {vdd} 9875.5000n 0 9977.8333n 0
+ 9978.8333n {vdd} 10874.5000n {vdd} 10875.5000n 0 10977.8333n 0
+ 10978.8333n {vdd} 22874.5000n {vdd} 22875.5000n 0 22977.8333n 0
+ 22978.8333n {vdd} 23874.5000n {vdd} 23875.5000n 0 23977.8333n 0
+ 23978.8333n {vdd} 34874.5000n {vdd} 34875.5000n 0 34977.8333n 0
+ 34978.8333n {vdd} 35874.5000n {vdd} 35875.5000n 0 35977.8333n 0
+ 35978.8333n {vdd} 36874.5000n {vdd} 36875.5000n 0 36977.8333n 0
+ 36978.8333n {vdd} 47874.5000n {vdd} 47875.5000n 0 47977.8333n 0
+ 47978.8333n {vdd} 48874.5000n {vdd} 48875.5000n 0 48977.8333n 0
+ 48978.8333n {vdd} 49874.5000n {vdd} 49875.5000n 0 49977.8333n 0
+ 49978.8333n {vdd} 60874.5000n {vdd} 60875.5000n 0 60977.8333n 0
+ 60978.8333n {vdd} 61874.5000n {vdd} 61875.5000n 0 61977.8333n 0
+ 61978.8333n {vdd})
vmsb0 msb0 0 pwl(0.0000n {vdd} 22874.5000n {vdd} 22875.5000n 0 22977.8333n 0
+ 22978.8333n {vdd} 35874.5000n {vdd} 35875.5000n 0 35977.8333n 0
+ 35978.8333n {vdd} 48874.5000n {vdd} 48875.5000n 0 48977.8333n 0
+ 48978.8333n {vdd} 61874.5000n {vdd} 61875.5000n 0 61977.8333n 0
+ 61978.8333n {vdd})
vlsb3 lsb3 0 pwl(0.0000n 0 874.5000n 0 875.5000n {vdd} 977.8333n {vdd}
+ 978.8333n 0 1874.5000n 0 1875.5000n {vdd} 1977.8333n {vdd}
+ 1978.8333n 0 6874.5000n 0 6875.5000n {vdd} 6977.8333n {vdd}
+ 6978.8333n 0 8874.5000n 0 8875.5000n {vdd} 8977.8333n {vdd}
+ 8978.8333n 0 11874.5000n 0 11875.5000n {vdd} 11977.8333n {vdd}
+ 11978.8333n 0 12874.5000n 0 12875.5000n {vdd} 12977.8333n {vdd}
+ 12978.8333n 0 15874.5000n 0 15875.5000n {vdd} 15977.8333n {vdd}
+ 15978.8333n 0 17874.5000n 0 17875.5000n {vdd} 17977.8333n {vdd}
+ 17978.8333n 0 20874.5000n 0 20875.5000n {vdd} 20977.8333n {vdd}
+ 20978.8333n 0 22874.5000n 0 22875.5000n {vdd} 22977.8333n {vdd}
+ 22978.8333n 0 26874.5000n 0 26875.5000n {vdd} 26977.8333n {vdd}
+ 26978.8333n 0 27874.5000n 0 27875.5000n {vdd} 27977.8333n {vdd}
+ 27978.8333n 0 28874.5000n 0 28875.5000n {vdd} 28977.8333n {vdd}
+ 28978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 30874.5000n 0 30875.5000n {vdd} 30977.8333n {vdd}
+ 30978.8333n 0 31874.5000n 0 31875.5000n {vdd} 31977.8333n {vdd}
+ 31978.8333n 0 34874.5000n 0 34875.5000n {vdd} 34977.8333n {vdd}
+ 34978.8333n 0 35874.5000n 0 35875.5000n {vdd} 35977.8333n {vdd}
+ 35978.8333n 0 36874.5000n 0 36875.5000n {vdd} 36977.8333n {vdd}
+ 36978.8333n 0 37874.5000n 0 37875.5000n {vdd} 37977.8333n {vdd}
+ 37978.8333n 0 39874.5000n 0 39875.5000n {vdd} 39977.8333n {vdd}
+ 39978.8333n 0 41874.5000n 0 41875.5000n {vdd} 41977.8333n {vdd}
+ 41978.8333n 0 42874.5000n 0 42875.5000n {vdd} 42977.8333n {vdd}
+ 42978.8333n 0 45874.5000n 0 45875.5000n {vdd} 45977.8333n {vdd}
+ 45978.8333n 0 46874.5000n 0 46875.5000n {vdd} 46977.8333n {vdd}
+ 46978.8333n 0 48874.5000n 0 48875.5000n {vdd} 48977.8333n {vdd}
+ 48978.8333n 0 49874.5000n 0 49875.5000n {vdd} 49977.8333n {vdd}
+ 49978.8333n 0 50874.5000n 0 50875.5000n {vdd} 50977.8333n {vdd}
+ 50978.8333n 0 51874.5000n 0 51875.5000n {vdd} 51977.8333n {vdd}
+ 51978.8333n 0 53874.5000n 0 53875.5000n {vdd} 53977.8333n {vdd}
+ 53978.8333n 0 55874.5000n 0 55875.5000n {vdd} 55977.8333n {vdd}
+ 55978.8333n 0 56874.5000n 0 56875.5000n {vdd} 56977.8333n {vdd}
+ 56978.8333n 0 61874.5000n 0 61875.5000n {vdd} 61977.8333n {vdd}
+ 61978.8333n 0)
vlsb2 lsb2 0 pwl(0.0000n 0 1874.5000n 0 1875.5000n {vdd} 1977.8333n {vdd}
+ 1978.8333n 0 4874.5000n 0 4875.5000n {vdd} 4977.8333n {vdd}
+ 4978.8333n 0 6874.5000n 0 6875.5000n {vdd} 6977.8333n {vdd}
+ 6978.8333n 0 7874.5000n 0 7875.5000n {vdd} 7977.8333n {vdd}
+ 7978.8333n 0 11874.5000n 0 11875.5000n {vdd} 11977.8333n {vdd}
+ 11978.8333n 0 12874.5000n 0 12875.5000n {vdd} 12977.8333n {vdd}
+ 12978.8333n 0 14874.5000n 0 14875.5000n {vdd} 14977.8333n {vdd}
+ 14978.8333n 0 17874.5000n 0 17875.5000n {vdd} 17977.8333n {vdd}
+ 17978.8333n 0 18874.5000n 0 18875.5000n {vdd} 18977.8333n {vdd}
+ 18978.8333n 0 22874.5000n 0 22875.5000n {vdd} 22977.8333n {vdd}
+ 22978.8333n 0 23874.5000n 0 23875.5000n {vdd} 23977.8333n {vdd}
+ 23978.8333n 0 24874.5000n 0 24875.5000n {vdd} 24977.8333n {vdd}
+ 24978.8333n 0 25874.5000n 0 25875.5000n {vdd} 25977.8333n {vdd}
+ 25978.8333n 0 26874.5000n 0 26875.5000n {vdd} 26977.8333n {vdd}
+ 26978.8333n 0 27874.5000n 0 27875.5000n {vdd} 27977.8333n {vdd}
+ 27978.8333n 0 28874.5000n 0 28875.5000n {vdd} 28977.8333n {vdd}
+ 28978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 31874.5000n 0 31875.5000n {vdd} 31977.8333n {vdd}
+ 31978.8333n 0 32874.5000n 0 32875.5000n {vdd} 32977.8333n {vdd}
+ 32978.8333n 0 35874.5000n 0 35875.5000n {vdd} 35977.8333n {vdd}
+ 35978.8333n 0 37874.5000n 0 37875.5000n {vdd} 37977.8333n {vdd}
+ 37978.8333n 0 40874.5000n 0 40875.5000n {vdd} 40977.8333n {vdd}
+ 40978.8333n 0 41874.5000n 0 41875.5000n {vdd} 41977.8333n {vdd}
+ 41978.8333n 0 42874.5000n 0 42875.5000n {vdd} 42977.8333n {vdd}
+ 42978.8333n 0 47874.5000n 0 47875.5000n {vdd} 47977.8333n {vdd}
+ 47978.8333n 0 48874.5000n 0 48875.5000n {vdd} 48977.8333n {vdd}
+ 48978.8333n 0 49874.5000n 0 49875.5000n {vdd} 49977.8333n {vdd}
+ 49978.8333n 0 51874.5000n 0 51875.5000n {vdd} 51977.8333n {vdd}
+ 51978.8333n 0 53874.5000n 0 53875.5000n {vdd} 53977.8333n {vdd}
+ 53978.8333n 0 57874.5000n 0 57875.5000n {vdd} 57977.8333n {vdd}
+ 57978.8333n 0 61874.5000n 0 61875.5000n {vdd} 61977.8333n {vdd}
+ 61978.8333n 0 62874.5000n 0 62875.5000n {vdd} 62977.8333n {vdd}
+ 62978.8333n 0)
vlsb1 lsb1 0 pwl(0.0000n 0 2874.5000n 0 2875.5000n {vdd} 2977.8333n {vdd}
+ 2978.8333n 0 13874.5000n 0 13875.5000n {vdd} 13977.8333n {vdd}
+ 13978.8333n 0 14874.5000n 0 14875.5000n {vdd} 14977.8333n {vdd}
+ 14978.8333n 0 17874.5000n 0 17875.5000n {vdd} 17977.8333n {vdd}
+ 17978.8333n 0 18874.5000n 0 18875.5000n {vdd} 18977.8333n {vdd}
+ 18978.8333n 0 20874.5000n 0 20875.5000n {vdd} 20977.8333n {vdd}
+ 20978.8333n 0 22874.5000n 0 22875.5000n {vdd} 22977.8333n {vdd}
+ 22978.8333n 0 25874.5000n 0 25875.5000n {vdd} 25977.8333n {vdd}
+ 25978.8333n 0 26874.5000n 0 26875.5000n {vdd} 26977.8333n {vdd}
+ 26978.8333n 0 27874.5000n 0 27875.5000n {vdd} 27977.8333n {vdd}
+ 27978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 32874.5000n 0 32875.5000n {vdd} 32977.8333n {vdd}
+ 32978.8333n 0 34874.5000n 0 34875.5000n {vdd} 34977.8333n {vdd}
+ 34978.8333n 0 36874.5000n 0 36875.5000n {vdd} 36977.8333n {vdd}
+ 36978.8333n 0 37874.5000n 0 37875.5000n {vdd} 37977.8333n {vdd}
+ 37978.8333n 0 38874.5000n 0 38875.5000n {vdd} 38977.8333n {vdd}
+ 38978.8333n 0 40874.5000n 0 40875.5000n {vdd} 40977.8333n {vdd}
+ 40978.8333n 0 41874.5000n 0 41875.5000n {vdd} 41977.8333n {vdd}
+ 41978.8333n 0 44874.5000n 0 44875.5000n {vdd} 44977.8333n {vdd}
+ 44978.8333n 0 45874.5000n 0 45875.5000n {vdd} 45977.8333n {vdd}
+ 45978.8333n 0 47874.5000n 0 47875.5000n {vdd} 47977.8333n {vdd}
+ 47978.8333n 0 49874.5000n 0 49875.5000n {vdd} 49977.8333n {vdd}
+ 49978.8333n 0 52874.5000n 0 52875.5000n {vdd} 52977.8333n {vdd}
+ 52978.8333n 0 57874.5000n 0 57875.5000n {vdd} 57977.8333n {vdd}
+ 57978.8333n 0 60874.5000n 0 60875.5000n {vdd} 60977.8333n {vdd}
+ 60978.8333n 0 61874.5000n 0 61875.5000n {vdd} 61977.8333n {vdd}
+ 61978.8333n 0 62874.5000n 0 62875.5000n {vdd} 62977.8333n {vdd}
+ 62978.8333n 0 63874.5000n 0 63875.5000n {vdd} 63977.8333n {vdd}
+ 63978.8333n 0)
vlsb0 lsb0 0 pwl(0.0000n 0 1874.5000n 0 1875.5000n {vdd} 1977.8333n {vdd}
+ 1978.8333n 0 2874.5000n 0 2875.5000n {vdd} 2977.8333n {vdd}
+ 2978.8333n 0 3874.5000n 0 3875.5000n {vdd} 3977.8333n {vdd}
+ 3978.8333n 0 7874.5000n 0 7875.5000n {vdd} 7977.8333n {vdd}
+ 7978.8333n 0 10874.5000n 0 10875.5000n {vdd} 10977.8333n {vdd}
+ 10978.8333n 0 11874.5000n 0 11875.5000n {vdd} 11977.8333n {vdd}
+ 11978.8333n 0 13874.5000n 0 13875.5000n {vdd} 13977.8333n {vdd}
+ 13978.8333n 0 16874.5000n 0 16875.5000n {vdd} 16977.8333n {vdd}
+ 16978.8333n 0 17874.5000n 0 17875.5000n {vdd} 17977.8333n {vdd}
+ 17978.8333n 0 19874.5000n 0 19875.5000n {vdd} 19977.8333n {vdd}
+ 19978.8333n 0 20874.5000n 0 20875.5000n {vdd} 20977.8333n {vdd}
+ 20978.8333n 0 21874.5000n 0 21875.5000n {vdd} 21977.8333n {vdd}
+ 21978.8333n 0 23874.5000n 0 23875.5000n {vdd} 23977.8333n {vdd}
+ 23978.8333n 0 24874.5000n 0 24875.5000n {vdd} 24977.8333n {vdd}
+ 24978.8333n 0 25874.5000n 0 25875.5000n {vdd} 25977.8333n {vdd}
+ 25978.8333n 0 29874.5000n 0 29875.5000n {vdd} 29977.8333n {vdd}
+ 29978.8333n 0 33874.5000n 0 33875.5000n {vdd} 33977.8333n {vdd}
+ 33978.8333n 0 34874.5000n 0 34875.5000n {vdd} 34977.8333n {vdd}
+ 34978.8333n 0 35874.5000n 0 35875.5000n {vdd} 35977.8333n {vdd}
+ 35978.8333n 0 39874.5000n 0 39875.5000n {vdd} 39977.8333n {vdd}
+ 39978.8333n 0 42874.5000n 0 42875.5000n {vdd} 42977.8333n {vdd}
+ 42978.8333n 0 43874.5000n 0 43875.5000n {vdd} 43977.8333n {vdd}
+ 43978.8333n 0 45874.5000n 0 45875.5000n {vdd} 45977.8333n {vdd}
+ 45978.8333n 0 48874.5000n 0 48875.5000n {vdd} 48977.8333n {vdd}
+ 48978.8333n 0 49874.5000n 0 49875.5000n {vdd} 49977.8333n {vdd}
+ 49978.8333n 0 51874.5000n 0 51875.5000n {vdd} 51977.8333n {vdd}
+ 51978.8333n 0 52874.5000n 0 52875.5000n {vdd} 52977.8333n {vdd}
+ 52978.8333n 0 53874.5000n 0 53875.5000n {vdd} 53977.8333n {vdd}
+ 53978.8333n 0 55874.5000n 0 55875.5000n {vdd} 55977.8333n {vdd}
+ 55978.8333n 0 56874.5000n 0 56875.5000n {vdd} 56977.8333n {vdd}
+ 56978.8333n 0 57874.5000n 0 57875.5000n {vdd} 57977.8333n {vdd}
+ 57978.8333n 0 61874.5000n 0 61875.5000n {vdd} 61977.8333n {vdd}
+ 61978.8333n 0)

* sampler, array and buffer
x1 inp inn busp busn vgp vgn trk vdd vss sampler
x2 busp busn vgp vgn topp topn bufp bufn crp crn
+ msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5 msb4 msb3 msb2 msb1 msb0 lsb3 lsb2 lsb1 lsb0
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

  * read each sample at 280 ns and its residue at 940 ns, on the 20 ns grid
  let top_diff = v(topp) - v(topn)
  linearize top_diff
  let k = 0
  echo "writing samples.txt, residues.txt and codes.txt"
  while k < 64
    let sample = top_diff[k * 50 + 14]
    let residue = top_diff[k * 50 + 47]
    if k = 0
      echo "$&sample" > samples.txt
      echo "$&residue" > residues.txt
    else
      echo "$&sample" >> samples.txt
      echo "$&residue" >> residues.txt
    end
    let k = k + 1
  end
  echo "136 189 227 241 228 192 140 85 40 16 17 45 92 147 198 232 241 223 182 129 75 33 14 21 53 103 158 206 236 239 216 172 118 65 27 13 26 62 114 169 214 238 237 209 162 107 56 22 13 31 72 125 179 221 240 233 201 151 96 48 18 15 38 82" > codes.txt
end
.endc
.end
