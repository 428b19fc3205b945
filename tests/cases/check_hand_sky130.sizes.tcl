size unit w 10 l 1
