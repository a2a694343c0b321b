noise v(kickout) vkickbias dec 10 1k 10meg
setplot noise2
let sigma = onoise_total
let kick_na = sigma * 1e9
alterparam kick = $&sigma
echo "kick_na = $&kick_na"
reset
