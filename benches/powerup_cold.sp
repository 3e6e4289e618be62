NOTIS power-ups with the die below the falling shutdown and warning trips
.csparam first_celsius=97.5 second_celsius=72
.include benches/powerup.inc
.end
