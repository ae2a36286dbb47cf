* Model library sections for the section reader's tests; the included files
* need not exist, because the reader only writes their paths out.
.lib good
* a comment inside the section
.param corner_factor=1
.include models.spice
.lib sections.lib inner
.endl good

.lib inner
.include "inner.spice"
.endl inner

.lib garbled
.param corner_factor=1
R1 a b 1k
.endl garbled

.lib open
.param corner_factor=1
