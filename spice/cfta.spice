* Current follower driving the transconductor, z is the ota's + input
.subckt cfta f z xp xn vref vbn vbp vbpc vbnc vdd vss
xcf f z loop loop vbn vbp vbpc vdd vss cf
xota z vref xp xn vbp vbnc vdd vss ota
.ends cfta
