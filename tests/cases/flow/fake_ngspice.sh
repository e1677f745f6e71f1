#!/bin/sh
# A stand-in for ngspice in the cost tests: "-b DECK -o LOG". A batch's second point fails its
# measure, and a single point gives its slew but no delay.
deck="$2"
log="$4"
if [ "$deck" = "batch.sp" ]; then
  printf 'otpole point p0\ndelay = 1.0e-10\nslew_time = 2.0e-11\notpole point p1\nError: measure delay failed\n' > "$log"
else
  printf 'slew_time = 2.0e-11\n' > "$log"
fi
exit 0
