namespace eval lathecells {}
