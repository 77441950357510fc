* start of the whole monitor's operating point
* newton from any guess can end on the filter's saturated solution (x = y = 0 V) or fail, and which
* happens depends on the corner and the seed, so every operating point here is the end of a power-up
* transient of the whole circuit from 0 V with init low
* after 2 s y is within a few millivolts of its working point, which moves no small-signal figure
.control
optran 0 0 0 20m 2 0
.endc
