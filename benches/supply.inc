* supply model: bond wire from the bench's ideal source (node vsup) to the IP's vcc pin
Lwire vsup vwire 0.5n
Rwire vwire vcc 0.1
