* Trim include that leaves out 919 plates
.param code_631=9 divsel_631=0
.param code_721=10 divsel_721=0
