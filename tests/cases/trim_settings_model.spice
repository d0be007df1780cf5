* Trim include of three sensors, for the model's reader
.param code_631=9 divsel_631=0
.param code_721=10 divsel_721=0
.param code_919=11 divsel_919=0
