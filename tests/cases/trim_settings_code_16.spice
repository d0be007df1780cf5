* Trim include with a code past the last tap
.param code_631=9 divsel_631=0
.param code_721=16 divsel_721=0
.param code_919=11 divsel_919=0
