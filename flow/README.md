OpenROAD flow script for the logic at slow and fast corners with a 5 % derate. Not built yet.
