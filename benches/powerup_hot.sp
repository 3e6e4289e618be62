NOTIS power-ups with the die above the shutdown and the warning trip
.csparam first_celsius=109 second_celsius=84
.include benches/powerup.inc
.end
