* a bench that the run read
.end
