* TONE FOR A SET OUTPUT SWING
* The caller sets tone_swing (V peak-to-peak, differential). The 200 MHz photocurrent tone
* is sized from the transimpedance at 200 MHz and rides on half its peak-to-peak value.
ac lin 1 200meg 200meg
let zt_tone = mag(v(outp) - v(outn))
let idk = @ipd[dc]
let ipp = $tone_swing/zt_tone
let iavg = idk + ipp/2
let iamp = ipp/2
let ipp_ua = 1e6*ipp
echo "tone_ipp_ua = $&ipp_ua"
echo "$&ipp" > tone.ipp
alter @ipd[dc] = iavg
alter @ipd[sin] = [ $&iavg $&iamp 200meg ]
