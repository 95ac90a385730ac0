* Model library with two sections, for the section reader's tests
.lib first
.param first_factor=1
* a comment line stays
.include models_one.spice
.endl first

.lib second
.param second_factor=2
.include "models_two.spice"
.endl second

.lib broken_include
.include models_missing.spice
.endl broken_include

.lib two_files
.include models_one.spice models_two.spice
.endl two_files

.lib nested
.lib library.spice first
.endl nested

.lib open
.param open_factor=3
