[[condition]]
corner = "ss"
vdd = 3.0
temp = -40

[[condition]]
corner = "ff"
vdd = 3.6
temp = 85

[startup]
idd_ma = {min = 0.2}
cm_error_mv = {magnitude_max = 20}

[cmfb]
settle_ns = {max = 1000}
cm_error_mv = {magnitude_max = 20}
cm_error_held_mv = {magnitude_max = 20}

# a 10 Mohm leak from vbn to vss holds the reference in its zero-current state unless the start-up branch
# acts: the copy with the leak must start at every condition, the copy with the leak and without ms3 must
# stay dead, below the idd bound, at one condition at least
[planted]
device = "xms3"
leak = "rleak vbn vss 10meg"
bench = "startup"
figure = "idd_ma"
