* bit0 to bit4 of the variable trial
let rest = $trial
let bit4 = floor(rest/16)
let rest = rest - 16*bit4
let bit3 = floor(rest/8)
let rest = rest - 8*bit3
let bit2 = floor(rest/4)
let rest = rest - 4*bit2
let bit1 = floor(rest/2)
let bit0 = rest - 2*bit1
