// Candidate pipeline
