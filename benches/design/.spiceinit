* ngspice start-up for the design decks, as the kit and the sign-off set it
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
