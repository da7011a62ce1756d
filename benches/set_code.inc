* trim pins from the variable trial
.include code_bits.inc
alterparam b0=$&bit0
alterparam b1=$&bit1
alterparam b2=$&bit2
alterparam b3=$&bit3
alterparam b4=$&bit4
reset
