role = "tap"
