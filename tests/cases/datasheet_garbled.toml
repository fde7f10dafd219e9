[[spec]]
name = "gain"
figure = "channel.gain_db"
min = 45 47
