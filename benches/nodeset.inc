* .nodeset of the bias cell's core in the receiver (instance xdut.xbias), so that the operating
* point of an RF bench starts with the PTAT core running (the plan of record, "Benches and figures").
