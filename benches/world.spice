* supply and reference around one MELVA

* supply with a 10 us ramp
vsupply vdd 0 pwl(0 0 10u {vdd})

* off-chip 0.5 uA reference, enabled with the supply
iref iref 0 pwl(0 0 10u 0.5u)

.include benches/board.spice
