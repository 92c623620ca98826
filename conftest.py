# lets pytest import the centam package from the project root
