* first model file of the section reader tests
.param one=1
