# Stands in for ngspice: reads the deck, writes nothing and exits as if it had succeeded
test -r "$2"
