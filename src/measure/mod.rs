pub mod scurve;
