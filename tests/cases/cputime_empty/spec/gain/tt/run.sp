* gain run that never started
.end
