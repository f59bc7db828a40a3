.subckt cupit_ladder VDD D OUT VSS

* STORAGE INDUCTOR
* 12 nH with the kit spiral's 0.4 ohm per nH, and a parallel resistance that brings Q to 10 at 3 GHz
Lstore VDD LS 12n
Rstore_dc LS D 4.8
Rstore_q VDD D 2.26k

* CAPACITORS
Xcaps D OUT VSS cupit_ladder_caps

.ends
