# Agrip measurement library
