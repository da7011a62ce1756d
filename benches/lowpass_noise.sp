* ALFIT lowpass noise: trimmed filter in lowpass, .noise at out referred to the source, 10 to 500 kHz
.include fixture.inc
.param lp=1

.control
.include lowpass_search.inc
noise v(out) Vtone lin 246 10k 500k 1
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
