* Sources of the ngspice run of the device-limit check on limits_tiny.spice.
* The PMOS source is on ground, the MiM's bottom plate on a node named like
* an ngspice operator, and the NMOS vgd holds its largest value from 30 to 35 ns.
vng ng 0 pwl(0 0 10n 3.2 20n 3.0 30n 0 40n 0)
vnd nd 0 pwl(0 0 10n 0 20n 5.3 30n 5.0 35n 5.0 40n 0)
vns ns 0 pwl(0 0 10n 0 20n 0 30n 0.8 40n 5.1 50n 0)
vnb nb 0 pwl(0 0 10n 0 20n 0.3 30n 0 40n -0.3 50n 0)
vpg pg 0 pwl(0 0 10n -0.4 20n -1.0 30n 2.0 40n 0)
vpd pd 0 pwl(0 0 10n 4.0 20n 0 30n 0 40n -2.0 50n 0)
vpb pb 0 pwl(0 0 10n 4.1 20n 4.5 30n 2.0 40n 3.0 50n 0)
vcb or 0 pwl(0 0 10n 0 20n -1.0 30n 1.7 40n 0)
xdut nd ng ns nb pd pg 0 pb or tiny
