* ALFIT noise: trimmed filter, .noise at out referred to the source, 0.5 to 1.5 MHz
.include fixture.inc

.control
.include search.inc
noise v(out) Vtone lin 201 500k 1.5meg 1
setplot noise2

* A dead output gives no output noise and an empty input-referred figure,
* so the figure is left out and the row fails.
if onoise_total > 0
  let vn_in_uv = inoise_total*1e6
  print vn_in_uv
end

* every device's part, which noise_parts.py adds up by block
print all > noise_parts.txt
.endc
.end
