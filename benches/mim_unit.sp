* mim_unit plate-to-plate and bottom-plate capacitance
xdut TOP BOT mim_unit

* Drive the bottom plate, with the top plate at AC ground
* The extracted unit ties its substrate to ground inside the cell, so the
* bottom plate's share is the drive current that the top plate does not take.
vtop TOP 0 dc {vdd} ac 0
vbot BOT 0 dc 0 ac 1

.control
* Measure at one frequency
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let total = -imag(i(vbot)) / omega
let cpp = imag(i(vtop)) / omega

* Print the figures in fF
let cpp_ff = real(cpp) * 1e15
let cbot_ff = real(total - cpp) * 1e15
echo "cpp_ff = $&cpp_ff"
echo "cbot_ff = $&cbot_ff"
.endc
.end
