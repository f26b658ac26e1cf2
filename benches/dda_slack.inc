* the deck sets dda (the MI-DDA's instance path), dda_w (its output net), thermal, supply and at,
* and reads rail, the slack of each MI-DDA device that must saturate and their least, slack_dda
let rail = v({$dda}.vs)$at
let slack_m1a = (rail - v({$dda}.da)$at) / thermal
let slack_m1b = (rail - v({$dda}.db)$at) / thermal
let slack_mf = (supply - rail) / thermal
let slack_mrf = v({$dda}.pf)$at / thermal
let slack_m3 = v({$dda}.ka)$at / thermal
let slack_m4 = v({$dda}.kb)$at / thermal
let slack_m11 = v({$dda}.n2)$at / thermal
let slack_m12 = v({$dda}.n1)$at / thermal
let slack_m15 = (supply - v({$dda}.n1)$at) / thermal
let slack_m13 = v({$dda_w})$at / thermal
let slack_m16 = (supply - v({$dda_w})$at) / thermal
compose slacks values $&slack_m1a $&slack_m1b $&slack_mf $&slack_mrf $&slack_m3 $&slack_m4 $&slack_m11 $&slack_m12 $&slack_m15 $&slack_m13 $&slack_m16
let slack_dda = vecmin(slacks)
