stress: two-level deck for the device-voltage reader
.include stress_cells.spice
vsupply VDD 0 3.6
xdut VDD 0 IN OUT cell
.end
