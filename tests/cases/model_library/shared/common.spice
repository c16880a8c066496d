* parameters that every corner shares
.param rcontact=5
