* run at tt
.option seed=6 
.temp 27
