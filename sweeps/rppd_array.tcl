# rppd_array sweep of release 0.1

# About 500 Ohm: two 1 kOhm segments in parallel
finrx::rppd_array rppd_array_500 -w 1.0 -l 3.6 -segments 2 -connection parallel -current 1.0

# About 3 kOhm, the TIA's feedback resistor: three segments in series
finrx::rppd_array rppd_array_3k -w 1.0 -l 3.6 -segments 3 -current 0.5

# About 10 kOhm at the narrowest body: five segments in series
finrx::rppd_array rppd_array_10k -w 0.5 -l 3.6 -segments 5 -current 0.15

# The least segment, where the heads give a third of the resistance
finrx::rppd_array rppd_array_least -w 0.5 -l 0.5
