* An empty model section: the flow test cells hold only resistors and capacitors.
.lib tt
.endl tt
