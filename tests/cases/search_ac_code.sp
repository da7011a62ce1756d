* trim code from the AC search alone, for the tests
.include ../../benches/fixture.inc

.control
.include ../../benches/search.inc
let code = $code
print code
.endc
.end
