* diode
