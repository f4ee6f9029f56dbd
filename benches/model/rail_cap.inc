* Rail MIM at this corner

vcap capnode 0 dc 1.0 ac 1
{rail_cap}

.control
set num_threads=1
ac lin 1 1meg 1meg
let rail_cap_f = abs(i(vcap))/(2*3.14159265*1e6)
print rail_cap_f
.endc
