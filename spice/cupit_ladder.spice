.subckt cupit_ladder VDD D OUT VSS

* STORAGE INDUCTOR
* 10 nH with the kit spiral's 0.4 ohm per nH, and a parallel resistance that brings Q to 10 at 3 GHz
Lstore VDD LS 10n
Rstore_dc LS D 4
Rstore_q VDD D 1.885k

* CAPACITORS
Xcaps D OUT VSS cupit_ladder_caps

.ends
