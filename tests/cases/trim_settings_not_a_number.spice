* Trim include whose code is a word
.param code_631=9 divsel_631=0
.param code_721=ten divsel_721=0
.param code_919=11 divsel_919=0
