* second model file of the section reader tests
.param two=2
