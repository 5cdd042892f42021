# a trim-code table of the form that make trim-codes writes
tt = 10
ss = 9
ff = 11
