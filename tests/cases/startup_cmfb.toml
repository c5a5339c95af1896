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

# the copy without ms3 must leave the bias dead, below the idd bound, at one condition at least
[planted]
device = "xms3"
bench = "startup"
figure = "idd_ma"
