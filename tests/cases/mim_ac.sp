* Capacitance between the plates of the extracted prim_mim, from the AC current into BOT
.option gmin=1e-15 abstol=1e-16

xmim top bot prim_mim
vtop top 0 dc 0 ac 1
vbot bot 0 dc 0

.control
ac lin 1 1e3 1e3
let c_top_bot = mag(i(vbot)) / (2 * pi * 1e3)
print c_top_bot
.endc
.end
