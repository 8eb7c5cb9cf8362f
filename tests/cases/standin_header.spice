* stand-in corner header: the stand-in rectifiers use no kit model
.temp 27
