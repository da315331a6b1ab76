# Antenna repair by diodes

# Make the global route's antenna repair insert diodes only. The detailed router does not
# keep a jumper's hop to an upper layer (one net ran 153 um on met2 straight past its met4
# jumper), so a jumpered net failed the antenna check after detailed routing, and the stock
# flow then routed the whole design again after a fresh pin access.
rename repair_antennas repair_antennas_with_jumpers
proc repair_antennas { args } {
  repair_antennas_with_jumpers -diode_only {*}$args
}
