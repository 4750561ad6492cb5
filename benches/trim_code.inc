* committed production trim code of the sense-enable delay line
.param trim_code = 3
