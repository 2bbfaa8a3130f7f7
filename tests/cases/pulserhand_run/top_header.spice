* made-up header at tt
.temp 27
