tt = 10
ss =
