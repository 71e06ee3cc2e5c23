[track_prediction
corner = tt
