kind = "models"
kit = "sky130"

[[spec]]
name = "tuning_low"
about = "Lowest covered frequency"
figure = "osc.cover_low_mhz"
max = 480
unit = "MHz"

[[spec]]
name = "tuning_high"
about = "Highest covered frequency"
figure = "osc.cover_high_mhz"
min = 720
unit = "MHz"

[[spec]]
name = "lock_time"
about = "Lock from reset release"
figure = "model.lock_us"
max = 10
unit = "us"
