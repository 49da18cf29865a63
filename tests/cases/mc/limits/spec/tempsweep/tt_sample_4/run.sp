* run at tt
.option seed=4 
.temp 27
