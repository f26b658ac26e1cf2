* the deck sets ta (the MO-TA's instance path), ta_mc and ta_q (sides with a PMOS and with an NMOS
* gate), thermal, supply and at, and reads the slack of the tails, the pair, the feed of ts, the two
* sinks and the top of every self-cascode gate copy, and their least, slack_ta
let slack_mt1 = (supply - v({$ta}.s1)$at) / thermal
let slack_mt2 = (supply - v({$ta}.s2)$at) / thermal
let slack_mf_ta = (supply - v({$ta}.ts)$at) / thermal
let slack_m1 = (v({$ta}.s1)$at - v({$ta}.d1)$at) / thermal
let slack_m2 = (v({$ta}.s2)$at - v({$ta}.d2)$at) / thermal
let slack_mn1 = v({$ta}.tg)$at / thermal
let slack_mn2 = v({$ta}.vb)$at / thermal
compose slacks values $&slack_mt1 $&slack_mt2 $&slack_mf_ta $&slack_m1 $&slack_m2 $&slack_mn1 $&slack_mn2
let slack_ta = vecmin(slacks)
foreach side $ta_mc
  let value = v({$ta}.gp$side)$at / thermal
  let slack_mc$side = value
  if value < slack_ta
    let slack_ta = value
  end
end
foreach side $ta_q
  let value = (v({$ta}.xmq$side)$at - v({$ta}.gn$side)$at) / thermal
  let slack_mq$side = value
  if value < slack_ta
    let slack_ta = value
  end
end
