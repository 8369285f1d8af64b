# Hand models and analyses
