# Antenna check of the final layout

read_db $::env(ANTENNA_ODB)
set violations [check_antennas -verbose]
puts "antenna violations $violations"
