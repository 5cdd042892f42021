# a trim-code table with a code past the four bits and one that is not a whole number
tt = 16
ss = "9"
ff = true
